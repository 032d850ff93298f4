// Provenance of generated files

use std::process::Command;

/// The current commit, short, with "-dirty" when the work tree has changes.
pub fn commit() -> String {
    let run = |args: &[&str]| {
        Command::new("git")
            .args(args)
            .output()
            .ok()
            .filter(|o| o.status.success())
            .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
    };
    let Some(hash) = run(&["rev-parse", "--short", "HEAD"]) else {
        return "unknown (not a git checkout)".into();
    };
    match run(&["status", "--porcelain", "--untracked-files=no"]) {
        Some(status) if status.is_empty() => hash,
        _ => format!("{hash}-dirty"),
    }
}
