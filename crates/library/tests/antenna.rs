// -----------------------------------------------------------------------------
// antenna.rs : written antenna areas against hand sums
// -----------------------------------------------------------------------------

use geometry::lef::{self, Direction, Use};
use geometry::Library;
use library::{all_cells, template, LIBRARY};

// Each cell is written to its own file and read back by lef21, and the
// values are taken from the text.
fn written(name: &str) -> String {
    let views = all_cells().unwrap();
    let mut library = Library::new(LIBRARY);
    for view in &views {
        library.add(view.cell.clone());
    }
    let view = views.iter().find(|v| v.cell.name == name).unwrap();
    let abstract_view = lef::abstract_of(&library, name, &view.ports, view.class, &template::site()).unwrap();
    let dir = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("antenna");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(format!("{name}.lef"));
    lef::write(&lef::macro_library(vec![abstract_view]), &path, "").unwrap();
    lef::read(&path).unwrap();
    std::fs::read_to_string(path).unwrap()
}

// The one value of a key in a pin's block, in um², or None.
fn area(text: &str, pin: &str, key: &str) -> Option<f64> {
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    let start = lines.iter().position(|line| *line == format!("PIN {pin}")).expect("pin block");
    let end = start + lines[start..].iter().position(|line| *line == format!("END {pin}")).expect("pin end");
    let values: Vec<f64> = lines[start..end]
        .iter()
        .filter(|line| line.split_whitespace().next() == Some(key))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!((words.len(), words[2]), (3, ";"), "'{line}'");
            words[1].parse().unwrap()
        })
        .collect();
    assert!(values.len() <= 1, "{pin} has {} {key} statements", values.len());
    values.first().copied()
}

fn close(found: Option<f64>, hand: f64, what: &str) {
    let found = found.unwrap_or_else(|| panic!("{what} is missing"));
    assert!((found - hand).abs() < 1e-9, "{what}: {found} in the LEF, {hand} by hand");
}

// Sizes in um from the schematics. A source or drain between two gates is
// the 0.46 um pitch less L long. Past the last gate it runs 0.145 um to the
// column centre, then half a licon (0.085) and the licon.5c enclosure (0.06).
#[test]
fn inv_4_areas_match_the_hand_sums() {
    let text = written("INV_4");
    // A: two fingers of 1.3 and two of 1.9, L 0.15
    close(area(&text, "A", "ANTENNAGATEAREA"), 2.0 * (1.3 + 1.9) * 0.15, "INV_4 A gate");
    // Y: the shared drain between the two fingers of each row
    close(area(&text, "Y", "ANTENNADIFFAREA"), (1.3 + 1.9) * (0.46 - 0.15), "INV_4 Y diffusion");
    assert_eq!(area(&text, "A", "ANTENNADIFFAREA"), None);
    assert_eq!(area(&text, "Y", "ANTENNAGATEAREA"), None);
}

#[test]
fn rdff_1_areas_match_the_hand_sums() {
    let text = written("RDFF_1");
    // D: XN0 0.42 and XP0 0.64; RET: XN7 0.42 and XP6 0.84
    close(area(&text, "D", "ANTENNAGATEAREA"), (0.42 + 0.64) * 0.15, "RDFF_1 D gate");
    close(area(&text, "RET", "ANTENNAGATEAREA"), (0.42 + 0.84) * 0.15, "RDFF_1 RET gate");
    // Q: the outer drains of XN13 (0.65) and XP13 (1.0)
    close(area(&text, "Q", "ANTENNADIFFAREA"), (0.65 + 1.0) * (0.145 + 0.085 + 0.06), "RDFF_1 Q diffusion");
}

// Inputs carry a gate area, outputs a diffusion area, supplies neither.
#[test]
fn every_signal_pin_has_its_area_and_no_supply_pin_has_one() {
    for view in all_cells().unwrap() {
        let text = written(&view.cell.name);
        for port in &view.ports {
            let what = format!("{} {}", view.cell.name, port.name);
            let gate = area(&text, &port.name, "ANTENNAGATEAREA");
            let diffusion = area(&text, &port.name, "ANTENNADIFFAREA");
            match (port.usage, port.direction) {
                (Use::Signal, Direction::Input) => assert!(gate.unwrap_or(0.0) > 0.0, "{what}"),
                (Use::Signal, Direction::Output) => assert!(diffusion.unwrap_or(0.0) > 0.0, "{what}"),
                (Use::Signal, Direction::Inout) => panic!("{what}: no cell has an inout signal"),
                (Use::Power | Use::Ground, _) => assert_eq!((gate, diffusion), (None, None), "{what}"),
            }
        }
    }
}
