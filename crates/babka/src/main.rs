//! babka command line

use std::path::PathBuf;
use std::process::ExitCode;

use babka::ring_check::Ports;

const USAGE: &str = "usage: babka build DESIGN.toml|FOLDER... --out DIR
       babka check-rings GDS --cell NAME [--port KIND=NAME]...
       babka --version";

fn main() -> ExitCode {
    let mut args: Vec<String> = Vec::new();
    for (position, arg) in std::env::args_os().skip(1).enumerate() {
        match arg.into_string() {
            Ok(text) => args.push(text),
            Err(raw) => {
                eprintln!(
                    "babka: argument {} is not UTF-8 text: {}",
                    position + 1,
                    raw.to_string_lossy()
                );
                return ExitCode::from(2);
            }
        }
    }
    match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
        Some("check-rings") => check_rings(&args[1..]),
        Some("--version") | Some("version") => {
            println!("babka {}", env!("CARGO_PKG_VERSION"));
            ExitCode::SUCCESS
        }
        Some("help") | Some("--help") | Some("-h") => {
            println!("{}", USAGE);
            ExitCode::SUCCESS
        }
        _ => {
            eprintln!("{}", USAGE);
            ExitCode::from(2)
        }
    }
}

fn build(args: &[String]) -> ExitCode {
    let mut designs = Vec::new();
    let mut out = None;
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--out" => out = rest.next().map(PathBuf::from),
            other if !other.starts_with('-') => designs.push(PathBuf::from(other)),
            other => {
                eprintln!("babka build: unexpected argument '{}'\n{}", other, USAGE);
                return ExitCode::from(2);
            }
        }
    }
    let Some(out) = out.filter(|_| !designs.is_empty()) else {
        eprintln!("{}", USAGE);
        return ExitCode::from(2);
    };
    match babka::build(&designs, &out) {
        Ok(paths) => {
            for path in paths {
                println!("babka: wrote {}", path.display());
            }
            ExitCode::SUCCESS
        }
        Err(err) => {
            eprintln!("babka: {}", err);
            ExitCode::from(err.exit_code() as u8)
        }
    }
}

fn check_rings(args: &[String]) -> ExitCode {
    let mut gds = None;
    let mut cell = None;
    let mut values = Vec::new();
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--cell" => cell = rest.next().cloned(),
            "--port" => match rest.next() {
                Some(value) => values.push(value.as_str()),
                None => {
                    eprintln!("babka check-rings: --port needs KIND=NAME\n{}", USAGE);
                    return ExitCode::from(2);
                }
            },
            other if gds.is_none() && !other.starts_with('-') => gds = Some(PathBuf::from(other)),
            other => {
                eprintln!(
                    "babka check-rings: unexpected argument '{}'\n{}",
                    other, USAGE
                );
                return ExitCode::from(2);
            }
        }
    }
    let (Some(gds), Some(cell)) = (gds, cell) else {
        eprintln!("{}", USAGE);
        return ExitCode::from(2);
    };
    let ports = match Ports::from_values(values) {
        Ok(ports) => ports,
        Err(err) => {
            eprintln!("babka check-rings: {}\n{}", err, USAGE);
            return ExitCode::from(2);
        }
    };
    match babka::ring_check::check_rings(&gds, &cell, &ports) {
        Ok((lines, closed)) => {
            for line in lines {
                println!("{}", line);
            }
            if closed {
                ExitCode::SUCCESS
            } else {
                ExitCode::from(1)
            }
        }
        Err(err) => {
            eprintln!("babka: {}", err);
            ExitCode::from(2)
        }
    }
}
