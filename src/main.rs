use std::env;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use alytune::design::Design;
use alytune::{netlist, params};

const USAGE: &str = "\
usage: alytune netlist DESIGN [--out DIR]
       alytune params DESIGN [--out FILE]
       alytune table DESIGN
       alytune --help

  netlist   write the tune element, delay cell, enable cell and ring netlists to DIR
            (default build/spice)
  params    write the layout sizes as Tcl to FILE (default build/layout/params.tcl)
  table     print the device sizes as a Markdown table

The design is checked in full before any file or folder is written.
";

const NETLIST_DIR: &str = "build/spice";
const PARAMS_FILE: &str = "build/layout/params.tcl";

#[derive(Debug, PartialEq)]
enum Command {
    Netlist,
    Params,
    Table,
}

struct Request {
    command: Command,
    design: PathBuf,
    out: Option<PathBuf>,
}

fn main() -> ExitCode {
    let args: Vec<String> = env::args().skip(1).collect();
    if args.iter().any(|arg| arg == "--help" || arg == "-h") {
        print!("{USAGE}");
        return ExitCode::SUCCESS;
    }

    let request = match parse(&args) {
        Ok(request) => request,
        Err(message) => {
            eprint!("alytune: {message}\n\n{USAGE}");
            return ExitCode::from(2);
        }
    };

    match run(&request) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("alytune: {message}");
            ExitCode::FAILURE
        }
    }
}

fn parse(args: &[String]) -> Result<Request, String> {
    let mut words = args.iter();
    let command = match words.next().map(String::as_str) {
        Some("netlist") => Command::Netlist,
        Some("params") => Command::Params,
        Some("table") => Command::Table,
        Some(other) => return Err(format!("unknown command {other}")),
        None => return Err("no command given".to_string()),
    };

    let mut design = None;
    let mut out = None;
    while let Some(word) = words.next() {
        let value = if word == "--out" {
            Some(words.next().ok_or("--out needs a path")?.as_str())
        } else {
            word.strip_prefix("--out=")
        };

        if let Some(value) = value {
            if out.is_some() {
                return Err("--out is given twice".to_string());
            }
            if value.is_empty() {
                return Err("--out needs a path".to_string());
            }
            out = Some(PathBuf::from(value));
        } else if word.starts_with('-') {
            return Err(format!("unknown option {word}"));
        } else if design.is_none() {
            design = Some(PathBuf::from(word));
        } else {
            return Err(format!("unexpected argument {word}"));
        }
    }

    let design = design.ok_or("no design file given")?;
    if command == Command::Table && out.is_some() {
        return Err("table prints to the terminal and takes no --out".to_string());
    }
    Ok(Request {
        command,
        design,
        out,
    })
}

fn run(request: &Request) -> Result<(), String> {
    let design = Design::load(&request.design).map_err(|error| error.to_string())?;

    match request.command {
        Command::Netlist => {
            let dir = request.out.as_deref().unwrap_or(Path::new(NETLIST_DIR));
            let written = netlist::write(&design, dir).map_err(|error| {
                format!("cannot write the netlists to {}: {error}", dir.display())
            })?;
            for path in written {
                println!("wrote {}", path.display());
            }
        }
        Command::Params => {
            let file = request.out.as_deref().unwrap_or(Path::new(PARAMS_FILE));
            params::write(&design, file)
                .map_err(|error| format!("cannot write {}: {error}", file.display()))?;
            println!("wrote {}", file.display());
        }
        Command::Table => print!("{}", design.table()),
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn args(words: &[&str]) -> Vec<String> {
        words.iter().map(|word| word.to_string()).collect()
    }

    #[test]
    fn parses_command_design_and_out() {
        let request = parse(&args(&["netlist", "designs/vcro.toml", "--out", "spice"])).unwrap();
        assert_eq!(request.command, Command::Netlist);
        assert_eq!(request.design, Path::new("designs/vcro.toml"));
        assert_eq!(request.out.as_deref(), Some(Path::new("spice")));

        let request = parse(&args(&["params", "--out=p.tcl", "d.toml"])).unwrap();
        assert_eq!(request.command, Command::Params);
        assert_eq!(request.design, Path::new("d.toml"));
        assert_eq!(request.out.as_deref(), Some(Path::new("p.tcl")));

        let request = parse(&args(&["params", "d.toml"])).unwrap();
        assert_eq!(request.out, None);
    }

    #[test]
    fn rejects_bad_arguments() {
        let cases: [(&[&str], &str); 9] = [
            (&[], "no command"),
            (&["size", "d.toml"], "unknown command size"),
            (&["netlist"], "no design file"),
            (&["netlist", "d.toml", "--out"], "--out needs a path"),
            (&["netlist", "d.toml", "--out="], "--out needs a path"),
            (&["netlist", "d.toml", "--out", "a", "--out", "b"], "twice"),
            (&["netlist", "d.toml", "--force"], "unknown option --force"),
            (&["table", "d.toml", "--out", "t.md"], "takes no --out"),
            (
                &["netlist", "d.toml", "e.toml"],
                "unexpected argument e.toml",
            ),
        ];
        for (words, expected) in cases {
            let message = parse(&args(words)).err().unwrap();
            assert!(message.contains(expected), "{words:?}: {message}");
        }
    }
}
