//! Paths shared by the integration tests

use std::path::{Path, PathBuf};

pub fn repo_root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .ancestors()
        .nth(2)
        .unwrap()
        .to_path_buf()
}

pub fn pdk_root() -> PathBuf {
    std::env::var_os("PDK_ROOT")
        .filter(|value| !value.is_empty())
        .map(PathBuf::from)
        .unwrap_or_else(|| PathBuf::from("/opt/pdk"))
}

/// Longest wait for one babka run. A run still going is killed and fails,
/// so an input that hangs the build fails its test instead of stalling it.
#[allow(dead_code)]
pub const RUN_GUARD: std::time::Duration = std::time::Duration::from_secs(60);

/// Run babka in a scratch folder; without a PDK root the variable is removed
#[allow(dead_code)]
pub fn run_babka<S: AsRef<std::ffi::OsStr>>(
    args: &[S],
    pdk: Option<&Path>,
    scratch: &Path,
) -> std::process::Output {
    use std::io::Read;
    use std::process::{Command, Stdio};
    let start = std::time::Instant::now();
    let mut command = Command::new(env!("CARGO_BIN_EXE_babka"));
    command
        .args(args)
        .current_dir(scratch)
        .stdout(Stdio::piped())
        .stderr(Stdio::piped());
    match pdk {
        Some(root) => command.env("PDK_ROOT", root),
        None => command.env_remove("PDK_ROOT"),
    };
    let mut child = command.spawn().expect("babka runs");
    let drain = |mut pipe: Box<dyn Read + Send>| {
        std::thread::spawn(move || {
            let mut bytes = Vec::new();
            pipe.read_to_end(&mut bytes).unwrap();
            bytes
        })
    };
    let stdout = drain(Box::new(child.stdout.take().unwrap()));
    let stderr = drain(Box::new(child.stderr.take().unwrap()));
    let status = loop {
        if let Some(status) = child.try_wait().unwrap() {
            break status;
        }
        if start.elapsed() > RUN_GUARD {
            child.kill().unwrap();
            child.wait().unwrap();
            panic!("babka gave no answer within {:?}", RUN_GUARD);
        }
        std::thread::sleep(std::time::Duration::from_millis(5));
    };
    eprintln!("  babka answered in {:.3} s", start.elapsed().as_secs_f64());
    std::process::Output {
        status,
        stdout: stdout.join().unwrap(),
        stderr: stderr.join().unwrap(),
    }
}
