// -----------------------------------------------------------------------------
// margin.rs : the margin search on the hand-written latch in ngspice
// -----------------------------------------------------------------------------

use std::path::PathBuf;

use characterize::ngspice;
use studies::margin::{run, Study, PLAN};

fn folder(name: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("escrow_margin_{name}_{}", std::process::id()));
    if path.exists() {
        std::fs::remove_dir_all(&path).unwrap();
    }
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn study(name: &str, header: &str) -> Study {
    let folder = folder(name);
    let path = folder.join("header.spice");
    std::fs::write(&path, header).unwrap();
    Study {
        cell: "LATCH_X".into(),
        nodes: ["S1".into(), "S2".into()],
        netlist: PathBuf::from("../../tests/cases/storage_latch.spice"),
        header: path,
        stimulus: PathBuf::from("../../tests/cases/margin_latch.sp"),
        folder: folder.join("run"),
    }
}

fn kit_header() -> String {
    format!(".lib {} tt\n.temp 25\n.param vdd=1.8\n", ngspice::models().unwrap().display())
}

// The kit at tt, as sign-off's header gives it. LATCH_X has no closing edge
// and the offsets ramp from 20 ns to 1.02 us, so each flip of a check run
// comes in that ramp at an offset between the hold check and the found one.
#[test]
fn the_latch_flips_at_its_margin_and_holds_10_mv_below() {
    let margin = run(&study("latch", &kit_header()), &PLAN).unwrap();
    assert_eq!(margin.labels, ["s1_high", "s1_low"]);
    assert_eq!(margin.runs, 2 * (2 + 9 + 2));
    for found in margin.found {
        assert!(found.offset_mv > 100.0 && found.offset_mv < 900.0, "{found:?}");
        assert_eq!(found.holds_mv, found.offset_mv - 10.0);
        assert!(found.flip.time > 20e-9 && found.flip.time < 1.1e-6, "{found:?}");
        assert!(found.flip.offset_mv > found.holds_mv && found.flip.offset_mv <= found.offset_mv + 1e-6, "{found:?}");
        assert!(found.flip.vssv >= 0.0 && found.flip.vssv < 0.05, "{found:?}");
    }
    assert_eq!(margin.offset_mv, margin.found[0].offset_mv.min(margin.found[1].offset_mv));
    assert_eq!(margin.edge_offset_mv, margin.edge[0].offset_mv.min(margin.edge[1].offset_mv));
}

#[test]
fn a_flip_before_the_offset_ramp_is_refused() {
    let mut study = study("capture", &kit_header());
    study.stimulus = PathBuf::from("../../tests/cases/margin_latch_capture.sp");
    let message = run(&study, &PLAN).unwrap_err().0;
    assert!(message.starts_with("s1_high at 0.000 mV flipped at 0.01"), "{message}");
    assert!(message.ends_with("before the offsets start to ramp at 0.0200 us with the sources at zero: a capture failure, not a margin"), "{message}");
}

#[test]
fn a_failed_ngspice_run_fails_plainly() {
    let study = study("broken", ".include no_such_models.spice\n.param vdd=1.8\n");
    let message = run(&study, &PLAN).unwrap_err().0;
    assert!(message.contains("ngspice"), "{message}");
}
