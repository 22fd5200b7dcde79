use std::fs;
use std::path::PathBuf;
use std::process::Command;

fn slicecount() -> Command {
    Command::new(env!("CARGO_BIN_EXE_slicecount"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("slicecount-cli-{name}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn stderr_of(command: &mut Command) -> (bool, String) {
    let out = command.output().unwrap();
    (out.status.success(), String::from_utf8_lossy(&out.stderr).into_owned())
}

#[test]
fn unknown_cell_fails_and_names_the_cells() {
    let dir = scratch("unknown");
    let (ok, err) = stderr_of(slicecount().current_dir(&dir).args(["cell", "nokit_inv"]));
    assert!(!ok);
    assert!(err.contains("unknown cell 'nokit_inv'") && err.contains("cml_buf_x1"), "{err}");
}

#[test]
fn cell_writes_gds_and_manifest() {
    let dir = scratch("cell");
    let (ok, err) = stderr_of(slicecount().current_dir(&dir).args(["cell", "cml_buf_x1"]));
    assert!(ok, "{err}");
    assert!(dir.join("build/gds/cml_buf_x1.gds").is_file());
    let manifest = fs::read_to_string(dir.join("build/gds/cml_buf_x1.manifest.json")).unwrap();
    assert!(manifest.contains("\"cell\": \"cml_buf_x1\""));
}

#[test]
fn lvs_without_schematic_fails() {
    let dir = scratch("schematic");
    let (ok, err) = stderr_of(slicecount().current_dir(&dir).args(["lvs", "cml_buf_x1"]));
    assert!(!ok);
    assert!(err.contains("no schematic cells/cml_buf_x1.spice"), "{err}");
}

#[test]
fn lvs_without_signoff_on_path_fails() {
    let dir = scratch("tool");
    fs::create_dir_all(dir.join("cells")).unwrap();
    fs::create_dir_all(dir.join("signoff")).unwrap();
    fs::write(dir.join("cells/cml_buf_x1.spice"), ".subckt cml_buf_x1 A\n.ends\n").unwrap();
    fs::write(dir.join("signoff/cml.toml"), "kind = \"cells\"\n").unwrap();
    let (ok, err) = stderr_of(slicecount().current_dir(&dir).env("PATH", &dir).args(["lvs", "cml_buf_x1"]));
    assert!(!ok);
    assert!(err.contains("signoff command is not on PATH"), "{err}");
}

#[test]
fn abstract_of_unknown_cell_fails() {
    let dir = scratch("abstract");
    let (ok, err) = stderr_of(slicecount().current_dir(&dir).args(["abstract", "nokit_inv"]));
    assert!(!ok && err.contains("unknown cell"), "{err}");
}

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases").join(name)
}

#[test]
fn rail_at_its_limit_passes_and_just_past_fails() {
    let ok = slicecount().arg("rails").arg(case("rail_at_limit.txt")).output().unwrap();
    assert!(ok.status.success(), "{}", String::from_utf8_lossy(&ok.stderr));
    assert!(String::from_utf8_lossy(&ok.stdout).contains("1000.0 uA of 1000.0 uA"));
    let (passed, err) = stderr_of(slicecount().arg("rails").arg(case("rail_past_limit.txt")));
    assert!(!passed && err.contains("1000.1 uA"), "{err}");
}

#[test]
fn missing_rail_description_fails() {
    let (passed, err) = stderr_of(slicecount().arg("rails").arg(case("no_such_rail.txt")));
    assert!(!passed && err.contains("no_such_rail.txt"), "{err}");
}
