// -----------------------------------------------------------------------------
// margin.rs : escrow margin as a sign-off command bench
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use characterize::ngspice;
use studies::margin::{prepare, Study};

const ROOT: &str = "../..";

fn folder(name: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("escrow_margin_command_{name}_{}", std::process::id()));
    if path.exists() {
        std::fs::remove_dir_all(&path).unwrap();
    }
    std::fs::create_dir_all(&path).unwrap();
    path
}

// A run folder as sign-off sets it up: header.spice and cells.spice.
fn signoff_dir(name: &str, header: &str, cells: &[&str]) -> PathBuf {
    let dir = folder(name);
    std::fs::write(dir.join("header.spice"), header).unwrap();
    let mut text = String::new();
    for cell in cells {
        text += &std::fs::read_to_string(Path::new(ROOT).join(format!("spice/{cell}.spice"))).unwrap();
    }
    std::fs::write(dir.join("cells.spice"), text).unwrap();
    dir
}

fn margin(args: &[&str], dir: Option<&Path>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_escrow"));
    command.arg("margin").args(args).current_dir(ROOT);
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"] {
        command.env_remove(name);
    }
    if let Some(dir) = dir {
        command.env("SIGNOFF_DIR", dir).env("SIGNOFF_HEADER", dir.join("header.spice")).env("SIGNOFF_NETLIST", dir.join("cells.spice"));
    }
    command.output().unwrap()
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).to_string()
}

fn kit_header() -> String {
    format!(".lib {} tt\n.temp 25\n.param vdd=1.8\n", ngspice::models().unwrap().display())
}

#[test]
fn bad_arguments_and_cells_without_a_pair_are_refused() {
    assert_eq!(margin(&[], None).status.code(), Some(2));
    assert_eq!(margin(&["ISOLAT_2", "--netlist", "x"], None).status.code(), Some(2));
    let output = margin(&["INV_4"], None);
    assert_eq!(output.status.code(), Some(1));
    assert!(text(&output.stderr).contains("INV_4 has no storage pair"), "{}", text(&output.stderr));
}

#[test]
fn outside_signoff_it_names_the_missing_variable() {
    let output = margin(&["ISOLAT_2"], None);
    assert_eq!(output.status.code(), Some(1));
    assert!(text(&output.stderr).contains("SIGNOFF_NETLIST is not set"), "{}", text(&output.stderr));
    assert!(output.stdout.is_empty());
}

#[test]
fn a_missing_cell_or_failed_run_prints_no_figure() {
    let dir = signoff_dir("missing", ".param vdd=1.8\n", &["INV_4"]);
    let output = margin(&["ISOLAT_2"], Some(&dir));
    assert_eq!(output.status.code(), Some(1));
    assert!(text(&output.stderr).contains("rule netlist: no .subckt ISOLAT_2"), "{}", text(&output.stderr));
    assert!(output.stdout.is_empty());

    // no models and no INV_4, so ngspice stops on the deck
    let dir = signoff_dir("failed", ".param vdd=1.8\n", &["ISOLAT_2"]);
    let output = margin(&["ISOLAT_2"], Some(&dir));
    assert_eq!(output.status.code(), Some(1));
    assert!(text(&output.stderr).contains("ngspice"), "{}", text(&output.stderr));
    assert!(!text(&output.stdout).contains("offset_mv"));
}

#[test]
fn the_project_stimuli_fit_their_cells() {
    for cell in ["ISOLAT_2", "RDFF_1"] {
        let nodes = library::storage_nodes(cell).unwrap();
        let study = Study {
            cell: cell.into(),
            nodes: nodes.map(String::from),
            netlist: PathBuf::from(format!("{ROOT}/spice/{cell}.spice")),
            header: PathBuf::from(format!("{ROOT}/spice/{cell}.spice")),
            stimulus: PathBuf::from(format!("{ROOT}/benches/margin/{cell}.sp")),
            folder: folder("unused"),
        };
        let prepared = prepare(&study).unwrap();
        assert_eq!(prepared.nodes, nodes);
    }
}

// ISOLAT_2's schematic with the kit at tt, as sign-off would give it.
#[test]
fn the_isolator_margin_is_printed_after_its_stored_values() {
    let dir = signoff_dir("isolator", &kit_header(), &["ISOLAT_2", "INV_4"]);
    let output = margin(&["ISOLAT_2"], Some(&dir));
    assert!(output.status.success(), "{}", text(&output.stderr));
    let stdout = text(&output.stdout);
    let value = |name: &str| -> f64 {
        let line = stdout.lines().find(|l| l.starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("{stdout}"));
        line.split(" = ").nth(1).unwrap().parse().unwrap()
    };
    let (high, low) = (value("offset_n1_high_mv"), value("offset_n1_low_mv"));
    assert_eq!(value("offset_mv"), high.min(low));
    assert_eq!(value("flip_check_n1_low_mv"), low);
    assert!((value("hold_check_n1_high_mv") - (high - 10.0)).abs() < 0.11, "{stdout}");
    assert_eq!(value("edge_offset_mv"), value("edge_offset_n1_high_mv").min(value("edge_offset_n1_low_mv")));

    // Each check flip comes after the offsets start to ramp at 0.1 us. By
    // hand, the offset then rises to the found one at 1.1 us, and VSSV from
    // 1.1 us to 1800 mV at 11.1 us.
    for (label, found) in [("n1_high", high), ("n1_low", low)] {
        let time = value(&format!("flip_time_{label}_us"));
        assert!(time > 0.1 && time < 12.1, "{stdout}");
        let offset = found * ((time - 0.1) / 1.0).min(1.0);
        let vssv = 1800.0 * ((time - 1.1) / 10.0).clamp(0.0, 1.0);
        assert!((value(&format!("flip_offset_{label}_mv")) - offset).abs() < 0.2, "{stdout}");
        assert!((value(&format!("flip_vssv_{label}_mv")) - vssv).abs() < 0.1, "{stdout}");
        assert!(offset > found - 10.0, "{stdout}");
    }
    assert!(dir.join("margin/deck.sp").is_file());
}
