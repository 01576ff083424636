// -----------------------------------------------------------------------------
// defcheck.rs : block DEF rules on hand-written cases
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use studies::def::{self, Views};
use studies::defcheck::{self, Pitches, Report};

const CASES: &str = "../../tests/cases/def";
const LEF: &str = "../../lef";
const PITCHES: Pitches = Pitches { footer_sites: 20, scp_sites: 20 };

// The committed views and the hand-written HOLDP, which is not drawn yet.
fn lef_files() -> Vec<PathBuf> {
    let mut paths: Vec<PathBuf> = std::fs::read_dir(LEF)
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|e| e == "lef"))
        .collect();
    paths.sort();
    paths.push(Path::new(CASES).join("lef/HOLDP.lef"));
    paths
}

fn views() -> Views {
    Views::read(&lef_files()).unwrap()
}

fn case(name: &str) -> Report {
    defcheck::run(&Path::new(CASES).join(name), &PITCHES, &views(), None).unwrap()
}

fn case_text(name: &str) -> String {
    std::fs::read_to_string(Path::new(CASES).join(name)).unwrap()
}

fn edited(name: &str, from: &str, to: &str) -> std::result::Result<Report, String> {
    let text = case_text(name);
    assert!(text.contains(from), "{name} has no '{from}'");
    let def = def::parse(&text.replace(from, to), name).map_err(|e| e.0)?;
    defcheck::check(&def, &PITCHES, &views(), None).map_err(|e| e.0)
}

fn failed(report: &Report) -> Vec<(&str, &str)> {
    report.rules.iter().filter(|r| !r.pass).map(|r| (r.rule, r.subject.as_str())).collect()
}

fn figures<'a>(report: &'a Report, rule: &str, subject: &str) -> &'a str {
    &report.find(rule, subject).unwrap().figures
}

// ---- the block ----------------------------------------------------------------

#[test]
fn block_passes_every_rule() {
    let report = case("block.def");
    assert!(report.passed(), "{report}");
    assert_eq!(report.rules.len(), 8);
    assert!(figures(&report, "columns", "FOOTER_8").starts_with("6 in 3 columns at 20 sites, worst offset +0.00"));
    assert!(figures(&report, "columns", "SCP_4").starts_with("3 in 3 columns"));
    assert!(figures(&report, "reach", "PULSE_B").contains("reaches 3 of 3 SCP_4"));
    assert!(figures(&report, "reach", "SLEEP_B").contains("reaches 6 of 6 FOOTER_8"));
    assert_eq!(figures(&report, "supply", "VGND"), "1 piece of 6 wires and 9 vias");
    assert_eq!(figures(&report, "supply", "VPWR"), "1 piece of 3 wires and 2 vias");
    assert_eq!(figures(&report, "supply", "VSSV"), "1 piece of 3 wires and 2 vias");
    assert!(figures(&report, "holdp", "HOLDP X").starts_with("1 HOLDP, 1 with X on a net"));
    assert!(report.to_string().ends_with("defcheck: 8 rules, 0 failed\n"));
}

// ---- columns ------------------------------------------------------------------

#[test]
fn a_column_one_site_off_passes() {
    let report = case("column_one_site.def");
    assert!(report.passed(), "{report}");
    assert!(figures(&report, "columns", "FOOTER_8").contains("worst offset +1.00 sites at foot1"));
}

#[test]
fn a_column_one_site_to_either_side_passes() {
    let report = case("column_straddles.def");
    assert!(report.passed(), "{report}");
    assert!(figures(&report, "columns", "FOOTER_8").starts_with("6 in 3 columns at 20 sites, worst offset +1.00 sites at foot1"));
}

#[test]
fn a_column_two_sites_off_fails() {
    let report = case("column_two_sites.def");
    assert_eq!(failed(&report), vec![("columns", "FOOTER_8")]);
    assert!(figures(&report, "columns", "FOOTER_8").contains("worst offset +2.00 sites at foot1"));

    let report = case("scp_two_sites.def");
    assert_eq!(failed(&report), vec![("columns", "SCP_4")]);
    assert!(figures(&report, "columns", "SCP_4").contains("worst offset -2.00 sites at pump1"));
}

#[test]
fn the_worst_column_in_either_order() {
    let first = case("columns_worst_first.def");
    let last = case("columns_worst_last.def");
    assert_eq!(failed(&first), vec![("columns", "FOOTER_8")]);
    assert_eq!(failed(&last), vec![("columns", "FOOTER_8")]);
    assert!(figures(&first, "columns", "FOOTER_8").contains("+2.00 sites at foot1"));
    assert!(figures(&last, "columns", "FOOTER_8").contains("+2.00 sites at foot2"));
}

#[test]
fn a_missing_or_unplaced_column_fails() {
    let text = case_text("block.def")
        .replace("( 19320 0 ) N", "( 28520 0 ) N")
        .replace("( 19320 10880 ) N", "( 28520 10880 ) N");
    let report = defcheck::check(&def::parse(&text, "gap.def").unwrap(), &PITCHES, &views(), None).unwrap();
    assert_eq!(failed(&report), vec![("columns", "FOOTER_8")]);
    assert!(figures(&report, "columns", "FOOTER_8").contains("+20.00 sites at foot2"));
    let report = edited("block.def", "foot2 FOOTER_8 + FIXED ( 19320 0 ) N", "foot2 FOOTER_8 + UNPLACED").unwrap();
    assert_eq!(failed(&report), vec![("columns", "FOOTER_8")]);
    assert!(figures(&report, "columns", "FOOTER_8").contains("foot2 not placed"));
}

// ---- reach --------------------------------------------------------------------

#[test]
fn a_pump_fed_from_a_gate_fails() {
    let report = case("pulse_from_gate.def");
    assert_eq!(failed(&report), vec![("reach", "PULSE_B")]);
    let text = figures(&report, "reach", "PULSE_B");
    assert!(text.contains("reaches 2 of 3 SCP_4"), "{text}");
    assert!(text.contains("pump2 PULSE_B is on net pulse_late from inv2 Y"), "{text}");
}

#[test]
fn a_gate_output_on_the_pulse_net_fails() {
    let report = case("pulse_beside_output.def");
    assert_eq!(failed(&report), vec![("reach", "PULSE_B")]);
    assert!(figures(&report, "reach", "PULSE_B").contains("inv2 Y drives net PULSE_B"));
}

#[test]
fn a_footer_fed_from_a_gate_fails() {
    let report = case("sleep_from_gate.def");
    assert_eq!(failed(&report), vec![("reach", "SLEEP_B")]);
    assert!(figures(&report, "reach", "SLEEP_B").contains("foot5 SLEEP_B is on net sleep_late from inv2 Y"));
}

#[test]
fn the_pulse_pin_must_be_a_primary_input() {
    let report =
        edited("block.def", "- PULSE_B + NET PULSE_B + DIRECTION INPUT", "- PULSE_B + NET PULSE_B + DIRECTION OUTPUT")
            .unwrap();
    assert_eq!(failed(&report), vec![("reach", "PULSE_B")]);
    assert!(figures(&report, "reach", "PULSE_B").contains("is OUTPUT, not INPUT"));

    let report =
        edited("block.def", "- PULSE_B + NET PULSE_B + DIRECTION INPUT", "- PULSE_X + NET PULSE_B + DIRECTION INPUT")
            .unwrap();
    assert_eq!(failed(&report), vec![("reach", "PULSE_B")]);
    assert_eq!(figures(&report, "reach", "PULSE_B"), "no primary pin PULSE_B");
}

// ---- supplies -----------------------------------------------------------------

#[test]
fn a_supply_in_two_pieces_fails() {
    let report = case("supply_two_pieces.def");
    assert_eq!(failed(&report), vec![("supply", "VGND")]);
    let text = figures(&report, "supply", "VGND");
    assert!(text.starts_with("2 pieces of 6 wires and 6 vias"), "{text}");
    assert!(text.contains("a piece from met1 at (3.290 13.300) um on line"), "{text}");
}

#[test]
fn a_supply_without_special_wiring_fails() {
    let text = case_text("block.def");
    let start = text.find("    - VSSV").unwrap();
    let end = text.find("END SPECIALNETS").unwrap();
    let cut = text[..start].to_string() + &text[end..];
    let def = def::parse(&cut.replace("SPECIALNETS 3 ;", "SPECIALNETS 2 ;"), "cut.def").unwrap();
    let report = defcheck::check(&def, &PITCHES, &views(), None).unwrap();
    assert_eq!(failed(&report), vec![("supply", "VSSV")]);
    assert_eq!(figures(&report, "supply", "VSSV"), "VSSV is not in SPECIALNETS");
}

#[test]
fn fixed_vias_come_from_the_technology_lef() {
    let path = Path::new(CASES).join("supply_tech_via.def");
    let tech = Path::new(CASES).join("tech.lef");
    let report = defcheck::run(&path, &PITCHES, &views(), Some(&tech)).unwrap();
    assert!(report.passed(), "{report}");

    let error = defcheck::run(&path, &PITCHES, &views(), None).unwrap_err().0;
    assert!(
        error.contains("supply_tech_via.def:") && error.contains("rule vias: via M1M2_PR is not in VIAS"),
        "{error}"
    );
    let error = defcheck::run(&path, &PITCHES, &views(), Some(Path::new("no/such.tlef"))).unwrap_err().0;
    assert!(error.starts_with("no/such.tlef: rule file"), "{error}");
}

#[test]
fn the_kit_draws_the_via_as_the_case_does() {
    let kit = defcheck::kit_tech_lef().expect("the kit's technology LEF is found from PDK_ROOT");
    let theirs = def::tech_vias(&kit, 1000).unwrap();
    let ours = def::tech_vias(&Path::new(CASES).join("tech.lef"), 1000).unwrap();
    assert_eq!(theirs["M1M2_PR"], ours["M1M2_PR"]);
    assert!(theirs.len() > 20);
}

// ---- hold helpers ---------------------------------------------------------------

#[test]
fn a_hold_helper_on_an_isolator_input_fails() {
    let report = case("holdp_on_isolator.def");
    assert_eq!(failed(&report), vec![("holdp", "HOLDP X")]);
    assert!(figures(&report, "holdp", "HOLDP X").contains("hold0 X shares net n1 with isolator input iso0 A"));
}

#[test]
fn a_hold_helper_on_a_vgnd_output_fails() {
    let report = case("holdp_on_vgnd_output.def");
    assert_eq!(failed(&report), vec![("holdp", "HOLDP X")]);
    assert!(figures(&report, "holdp", "HOLDP X").contains("hold0 X shares net Y with VGND-domain output iso0 X"));
}

// ---- missing and garbled input ----------------------------------------------------

#[test]
fn a_missing_or_truncated_def_fails() {
    let error = defcheck::run(Path::new("no/such.def"), &PITCHES, &views(), None).unwrap_err().0;
    assert!(error.starts_with("no/such.def: rule file"), "{error}");
    let error = defcheck::run(&Path::new(CASES).join("truncated.def"), &PITCHES, &views(), None).unwrap_err().0;
    assert!(error.contains("truncated.def:") && error.contains("rule truncated"), "{error}");
}

#[test]
fn an_unknown_section_or_statement_fails() {
    let error = defcheck::run(&Path::new(CASES).join("unknown_section.def"), &PITCHES, &views(), None).unwrap_err().0;
    assert!(error.contains("rule section: unknown statement or section STYLES"), "{error}");
    let error = defcheck::run(&Path::new(CASES).join("special_polygon.def"), &PITCHES, &views(), None).unwrap_err().0;
    assert!(error.contains("special_polygon.def:85: rule syntax: special net keyword POLYGON"), "{error}");
}

#[test]
fn names_that_the_views_do_not_hold_fail() {
    let error = edited("block.def", "- inv1 INV_4", "- inv1 INV_9").unwrap_err();
    assert!(error.contains("rule lef: no LEF gives the pins of INV_9"), "{error}");
    let error = edited("block.def", "( inv1 A )", "( inv1 Z )").unwrap_err();
    assert!(error.contains("rule nets: net B names pin Z of inv1"), "{error}");
    let error = edited("block.def", "( inv1 A )", "( inv7 A )").unwrap_err();
    assert!(error.contains("rule nets: net B names inv7"), "{error}");
    let error = edited("block.def", "( inv1 A )", "( inv0 A )").unwrap_err();
    assert!(error.contains("rule nets: inv0 A is on nets A and B"), "{error}");
}

#[test]
fn views_without_the_site_or_a_cell_fail() {
    let def = def::read(&Path::new(CASES).join("block.def")).unwrap();
    let without_site: Vec<PathBuf> =
        lef_files().into_iter().filter(|p| !p.ends_with("escrow_latch_site.lef")).collect();
    let error = defcheck::check(&def, &PITCHES, &Views::read(&without_site).unwrap(), None).unwrap_err().0;
    assert!(error.contains("rule lef: no SITE escrow_latch_site"), "{error}");

    let without_holdp: Vec<PathBuf> = lef_files().into_iter().filter(|p| !p.ends_with("HOLDP.lef")).collect();
    let error = defcheck::check(&def, &PITCHES, &Views::read(&without_holdp).unwrap(), None).unwrap_err().0;
    assert!(error.contains("no LEF gives the pins of HOLDP, cell of hold0"), "{error}");

    assert!(Views::read_folder(Path::new("no/such")).unwrap_err().0.starts_with("no/such: rule file"));
    assert!(Views::read_folder(&Path::new(CASES).join("lef")).is_ok());
    let garbled = Views::read(&[Path::new(CASES).join("block.def")]).unwrap_err().0;
    assert!(garbled.contains("block.def") && garbled.contains("rule lef"), "{garbled}");
}
