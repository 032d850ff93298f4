// Provenance of generated files

use std::fs;
use std::path::Path;
use std::process::Command;

use anyhow::{Context, Result, bail};

/// Short commit, "-dirty" on a changed work tree. The reports are left out of
/// that test, because a run such as make full writes several of them in turn
/// and each would otherwise name the commit of the ones before as dirty.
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
    match run(&["status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)reports"]) {
        Some(status) if status.is_empty() => hash,
        _ => format!("{hash}-dirty"),
    }
}

/// We write through a temporary file in the same folder, so a stopped run leaves
/// no partial file.
pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    let name = path
        .file_name()
        .with_context(|| format!("{} has no file name", path.display()))?
        .to_string_lossy();
    if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
    }
    let temporary = path.with_file_name(format!(".{name}.tmp{}", std::process::id()));

    let written = fs::write(&temporary, text)
        .and_then(|_| fs::File::open(&temporary)?.sync_all())
        .and_then(|_| fs::rename(&temporary, path));
    if let Err(err) = written {
        let _ = fs::remove_file(&temporary);
        return Err(err).with_context(|| format!("cannot write {}", path.display()));
    }
    Ok(())
}

pub fn sha256(path: &Path) -> Result<String> {
    let out = Command::new("sha256sum").arg(path).output().context("cannot run sha256sum")?;
    if !out.status.success() {
        bail!("sha256sum {} failed", path.display());
    }
    let text = String::from_utf8_lossy(&out.stdout);
    let hash = text.split_whitespace().next().filter(|h| h.len() == 64).with_context(|| format!("sha256sum printed '{}'", text.trim()))?;
    Ok(hash.to_string())
}
