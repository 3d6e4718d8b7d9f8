use alytune::design::Design;
use alytune::fit;
use std::path::Path;
fn main() {
    let design = Design::load(Path::new("designs/vcro.toml")).unwrap();
    let args: Vec<String> = std::env::args().collect();
    let points = fit::points(Path::new("signoff/vcro.limits.toml")).unwrap();
    if args.len() > 1 && args[1] == "all" {
        let start = std::time::Instant::now();
        match fit::run(
            &design,
            Path::new("signoff/vcro.limits.toml"),
            Path::new("build/fit"),
        ) {
            Ok(fits) => eprintln!(
                "{} points in {:.1} s",
                fits.len(),
                start.elapsed().as_secs_f64()
            ),
            Err(e) => eprintln!("error: {e} after {:.1} s", start.elapsed().as_secs_f64()),
        }
        return;
    }
    let point = points.iter().find(|p| p.name() == args[1]).unwrap();
    let start = std::time::Instant::now();
    let fit = fit::run_point(
        &design,
        point,
        &Path::new("build/fit/runs").join(point.name()),
    );
    eprintln!("{:.1} s", start.elapsed().as_secs_f64());
    match fit {
        Ok(fit) => print!("{}", fit::format(&fit, "designs/vcro.toml").unwrap()),
        Err(e) => eprintln!("error: {e}"),
    }
}
