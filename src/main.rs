use std::env;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use alytune::design::Design;
use alytune::limits::Limits;
use alytune::{beside, compare, fit, netlist, params, size, tile};

const USAGE: &str = "\
usage: alytune netlist DESIGN [--out DIR]
       alytune params DESIGN [--out FILE]
       alytune tile DESIGN [--out FILE]
       alytune table DESIGN
       alytune fit DESIGN [--out DIR] [--limits FILE]
       alytune size DESIGN [--out DIR] [--limits FILE] [--reuse]
       alytune compare DESIGN [--out DIR] [--limits FILE]
       alytune beside DESIGN VALUES [--out DIR] [--limits FILE]
       alytune --help

  netlist   write the tune element, delay cell, enable cell and ring netlists to DIR
            (default build/spice)
  params    write the layout sizes as Tcl to FILE (default build/layout/params.tcl)
  tile      place and wire the ring from the leaf GDS beside FILE (default
            build/gds/vcro.gds) and write it to FILE
  table     print the device sizes as a Markdown table
  fit       fit the device constants and the cell at every point of the limits
            file (default signoff/vcro.limits.toml) into DIR (default build/fit)
  size      fit, then print the model's figures at every point; --reuse reads
            the fits already in DIR instead of running ngspice
  compare   fit and simulate the lumped ring (DIR default build/compare) at tt,
            ss 1.62 V 125 C and ff 1.98 V -40 C, and print the model beside ngspice
  beside    read the bench figures that signoff wrote to VALUES (its spec/values.csv),
            fit the model at the worst point of each row that steers the sizing
            (DIR default build/beside) and print the model beside the bench

The design is checked in full before any file or folder is written.
";

const NETLIST_DIR: &str = "build/spice";
const PARAMS_FILE: &str = "build/layout/params.tcl";
const RING_FILE: &str = "build/gds/vcro.gds";
const FIT_DIR: &str = "build/fit";
const COMPARE_DIR: &str = "build/compare";
const BESIDE_DIR: &str = "build/beside";
const LIMITS_FILE: &str = "signoff/vcro.limits.toml";

#[derive(Debug, PartialEq)]
enum Command {
    Netlist,
    Params,
    Tile,
    Table,
    Fit,
    Size,
    Compare,
    Beside,
}

struct Request {
    command: Command,
    design: PathBuf,
    values: Option<PathBuf>,
    out: Option<PathBuf>,
    limits: Option<PathBuf>,
    reuse: bool,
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
        Some("tile") => Command::Tile,
        Some("table") => Command::Table,
        Some("fit") => Command::Fit,
        Some("size") => Command::Size,
        Some("compare") => Command::Compare,
        Some("beside") => Command::Beside,
        Some(other) => return Err(format!("unknown command {other}")),
        None => return Err("no command given".to_string()),
    };

    let mut design = None;
    let mut values = None;
    let mut out = None;
    let mut limits = None;
    let mut reuse = false;
    while let Some(word) = words.next() {
        if word == "--reuse" {
            reuse = true;
            continue;
        }
        let (option, value) = match word.split_once('=') {
            Some((option, value)) if option.starts_with("--") => (option, Some(value)),
            _ => (word.as_str(), None),
        };
        let slot = match option {
            "--out" => &mut out,
            "--limits" => &mut limits,
            _ if option.starts_with('-') => return Err(format!("unknown option {word}")),
            _ if design.is_none() => {
                design = Some(PathBuf::from(word));
                continue;
            }
            _ if command == Command::Beside && values.is_none() => {
                values = Some(PathBuf::from(word));
                continue;
            }
            _ => return Err(format!("unexpected argument {word}")),
        };
        let value = match value {
            Some(value) => value,
            None => words
                .next()
                .ok_or(format!("{option} needs a path"))?
                .as_str(),
        };
        if slot.is_some() {
            return Err(format!("{option} is given twice"));
        }
        if value.is_empty() {
            return Err(format!("{option} needs a path"));
        }
        *slot = Some(PathBuf::from(value));
    }

    let design = design.ok_or("no design file given")?;
    if command == Command::Beside && values.is_none() {
        return Err("beside needs the values file that signoff wrote".to_string());
    }
    if command == Command::Table && out.is_some() {
        return Err("table prints to the terminal and takes no --out".to_string());
    }
    if reuse && command != Command::Size {
        return Err("--reuse goes with size".to_string());
    }
    if limits.is_some()
        && !matches!(
            command,
            Command::Fit | Command::Size | Command::Compare | Command::Beside
        )
    {
        return Err("--limits goes with fit, size, compare and beside".to_string());
    }
    Ok(Request {
        command,
        design,
        values,
        out,
        limits,
        reuse,
    })
}

fn run(request: &Request) -> Result<(), String> {
    let design = Design::load(&request.design).map_err(|error| error.to_string())?;
    let limits = || {
        let path = request.limits.as_deref().unwrap_or(Path::new(LIMITS_FILE));
        Limits::read(path).map_err(|error| error.to_string())
    };
    let out = |default: &'static str| request.out.as_deref().unwrap_or(Path::new(default));

    match request.command {
        Command::Netlist => {
            let dir = out(NETLIST_DIR);
            let written = netlist::write(&design, dir).map_err(|error| {
                format!("cannot write the netlists to {}: {error}", dir.display())
            })?;
            for path in written {
                println!("wrote {}", path.display());
            }
        }
        Command::Params => {
            let file = out(PARAMS_FILE);
            params::write(&design, file)
                .map_err(|error| format!("cannot write {}: {error}", file.display()))?;
            println!("wrote {}", file.display());
        }
        Command::Tile => {
            let file = out(RING_FILE);
            let ring = tile::run(&design, file).map_err(|error| error.to_string())?;
            let outline = ring.outline;
            println!(
                "wrote {}, {:.2} x {:.2} um",
                file.display(),
                (outline.x1 - outline.x0) as f64 / 1000.0,
                (outline.y1 - outline.y0) as f64 / 1000.0
            );
            for (phase, length) in &ring.phase_length {
                println!("{phase}: {:.2} um of ring wire", *length as f64 / 1000.0);
            }
        }
        Command::Table => print!("{}", design.table()),
        Command::Fit => {
            fits(request, &design, &limits()?)?;
        }
        Command::Size => {
            let limits = limits()?;
            let fits = fits(request, &design, &limits)?;
            let text =
                size::report(&design, &fits, &limits.bounds).map_err(|error| error.to_string())?;
            print!("{text}");
        }
        Command::Compare => {
            let lines = compare::run(&design, &limits()?, out(COMPARE_DIR))
                .map_err(|error| error.to_string())?;
            print!("{}", compare::table(&lines));
        }
        Command::Beside => {
            let values = request
                .values
                .as_deref()
                .expect("parse checks the values file");
            let text = beside::run(&design, &limits()?, values, out(BESIDE_DIR))
                .map_err(|error| error.to_string())?;
            print!("{text}");
        }
    }
    Ok(())
}

fn fits(request: &Request, design: &Design, limits: &Limits) -> Result<Vec<fit::PointFit>, String> {
    let dir = request.out.as_deref().unwrap_or(Path::new(FIT_DIR));
    if !request.reuse {
        return fit::run(design, &limits.points, dir).map_err(|error| error.to_string());
    }
    limits
        .points
        .iter()
        .map(|point| {
            fit::load(&dir.join(format!("{}.toml", point.name())))
                .map_err(|error| error.to_string())
        })
        .collect()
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

        let request = parse(&args(&["beside", "d.toml", "v.csv", "--out", "b"])).unwrap();
        assert_eq!(request.command, Command::Beside);
        assert_eq!(request.values.as_deref(), Some(Path::new("v.csv")));
        assert_eq!(request.out.as_deref(), Some(Path::new("b")));

        let request = parse(&args(&["size", "d.toml", "--reuse", "--limits=l.toml"])).unwrap();
        assert_eq!(request.command, Command::Size);
        assert!(request.reuse);
        assert_eq!(request.limits.as_deref(), Some(Path::new("l.toml")));
    }

    #[test]
    fn rejects_bad_arguments() {
        let cases: [(&[&str], &str); 13] = [
            (&[], "no command"),
            (&["sizes", "d.toml"], "unknown command sizes"),
            (&["fit", "d.toml", "--reuse"], "--reuse goes with size"),
            (
                &["netlist", "d.toml", "--limits", "l.toml"],
                "--limits goes with",
            ),
            (&["size", "d.toml", "--limits"], "--limits needs a path"),
            (&["netlist"], "no design file"),
            (&["netlist", "d.toml", "--out"], "--out needs a path"),
            (&["netlist", "d.toml", "--out="], "--out needs a path"),
            (&["netlist", "d.toml", "--out", "a", "--out", "b"], "twice"),
            (&["netlist", "d.toml", "--force"], "unknown option --force"),
            (&["table", "d.toml", "--out", "t.md"], "takes no --out"),
            (&["beside", "d.toml"], "needs the values file"),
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
