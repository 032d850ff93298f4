// A shard that fails names itself and its cells

mod common;

use std::process::Command;

use common::root;

#[test]
fn a_failed_shard_names_itself() {
    let folder = std::env::temp_dir().join(format!("pufade-shard-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let output = Command::new("sh")
        .arg(root().join("scripts/shard.sh"))
        .arg(&folder)
        .arg("tt_025C_1v80=none")
        .arg("sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__nosuch_1")
        .current_dir(root())
        .output()
        .unwrap();
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(
        stderr.starts_with(&format!("shard {} failed (tt_025C_1v80: sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__nosuch_1)", folder.display())),
        "{stderr}"
    );
    assert!(stderr.contains("nosuch_1"), "{stderr}");
    assert!(!folder.join("tt_025C_1v80/pufade_tt_025C_1v80.lib").exists());
    std::fs::remove_dir_all(&folder).unwrap();
}
