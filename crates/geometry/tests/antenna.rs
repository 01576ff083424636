// -----------------------------------------------------------------------------
// antenna.rs : antenna areas traced from drawn shapes
// -----------------------------------------------------------------------------

use geometry::lef::{self, Direction, MacroClass, Port, Site, Use};
use geometry::{Cell, GeometryError, Layer, Library, Rect};

fn scratch(name: &str) -> std::path::PathBuf {
    let dir = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("antenna");
    std::fs::create_dir_all(&dir).unwrap();
    dir.join(name)
}

// Two nfets in one diffusion 0.5 um wide: gate A of L 0.15 um, gate B of L
// 0.2 um, and the shared drain between them, 0.25 um long, on met1 pin Y.
// The outer source and drain are on no pin.
fn pair() -> Cell {
    let mut cell = Cell::new("pair");
    cell.outline = Some(Rect::new(0, 0, 1380, 5440));
    cell.pin("VSSV", Layer::Met1, Rect::new(0, -240, 1380, 240));
    cell.rect(Layer::Diff, Rect::new(0, 1000, 1000, 1500));

    // ---- gates with their contacts ----------------------------------------
    cell.rect(Layer::Poly, Rect::new(200, 870, 350, 1630));
    cell.rect(Layer::Poly, Rect::new(190, 1630, 360, 1900));
    cell.rect(Layer::Licon1, Rect::new(190, 1700, 360, 1870));
    cell.pin("A", Layer::Li1, Rect::new(190, 1620, 360, 1950));
    cell.rect(Layer::Poly, Rect::new(600, 870, 800, 1630));
    cell.rect(Layer::Poly, Rect::new(615, 1630, 785, 1900));
    cell.rect(Layer::Licon1, Rect::new(615, 1700, 785, 1870));
    cell.pin("B", Layer::Li1, Rect::new(615, 1620, 785, 1950));

    // ---- drain to met1, and the source column ------------------------------
    cell.rect(Layer::Licon1, Rect::new(390, 1165, 560, 1335));
    cell.rect(Layer::Li1, Rect::new(390, 1085, 560, 1415));
    cell.rect(Layer::Mcon, Rect::new(390, 1165, 560, 1335));
    cell.pin("Y", Layer::Met1, Rect::new(360, 1135, 590, 1365));
    cell.rect(Layer::Licon1, Rect::new(15, 1165, 185, 1335));
    cell.rect(Layer::Li1, Rect::new(15, 1085, 185, 1415));
    cell
}

fn ports() -> Vec<Port> {
    vec![
        Port { name: "A".into(), direction: Direction::Input, usage: Use::Signal },
        Port { name: "B".into(), direction: Direction::Input, usage: Use::Signal },
        Port { name: "Y".into(), direction: Direction::Output, usage: Use::Signal },
        Port { name: "VSSV".into(), direction: Direction::Inout, usage: Use::Ground },
    ]
}

fn abstract_text(cell: Cell, file: &str) -> Result<String, GeometryError> {
    let mut library = Library::new("antenna");
    library.add(cell);
    let site = Site { name: "test_site".into(), width: 460, height: 5440 };
    let view = lef::abstract_of(&library, "pair", &ports(), MacroClass::Core, &site)?;
    let path = scratch(file);
    lef::write(&lef::macro_library(vec![view]), &path, "# test\n")?;
    lef::read(&path)?;
    Ok(std::fs::read_to_string(path).unwrap())
}

// The values of one ANTENNA statement in a pin's block, in the order written.
fn statements(text: &str, pin: &str, key: &str) -> Vec<String> {
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    let start = lines.iter().position(|line| *line == format!("PIN {pin}")).expect("pin block");
    let end = start + lines[start..].iter().position(|line| *line == format!("END {pin}")).expect("pin end");
    lines[start..end]
        .iter()
        .filter(|line| line.split_whitespace().next() == Some(key))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!((words.len(), words[2]), (3, ";"), "'{line}'");
            words[1].to_string()
        })
        .collect()
}

#[test]
fn each_pin_takes_the_areas_of_its_own_net() {
    let text = abstract_text(pair(), "pair.lef").unwrap();
    // A: 0.5 x 0.15, B: 0.5 x 0.2, Y: 0.5 x 0.25
    assert_eq!(statements(&text, "A", "ANTENNAGATEAREA"), ["0.075"]);
    assert_eq!(statements(&text, "B", "ANTENNAGATEAREA"), ["0.1"]);
    assert_eq!(statements(&text, "Y", "ANTENNADIFFAREA"), ["0.125"]);
    for pin in ["A", "B"] {
        assert!(statements(&text, pin, "ANTENNADIFFAREA").is_empty(), "{pin}");
    }
    assert!(statements(&text, "Y", "ANTENNAGATEAREA").is_empty());
    assert!(statements(&text, "VSSV", "ANTENNAGATEAREA").is_empty());
    assert!(statements(&text, "VSSV", "ANTENNADIFFAREA").is_empty());
}

#[test]
fn a_gate_across_two_diffusions_counts_both_channels() {
    let mut cell = pair();
    cell.rect(Layer::Diff, Rect::new(0, 300, 1000, 720));
    cell.rect(Layer::Poly, Rect::new(200, 170, 350, 870));
    let text = abstract_text(cell, "two_rows.lef").unwrap();
    // 0.5 x 0.15 and 0.42 x 0.15
    assert_eq!(statements(&text, "A", "ANTENNAGATEAREA"), ["0.138"]);
    assert_eq!(statements(&text, "B", "ANTENNAGATEAREA"), ["0.1"]);
}

fn refused(cell: Cell, file: &str, wanted: &str) {
    let _ = std::fs::remove_file(scratch(file));
    match abstract_text(cell, file) {
        Err(GeometryError::Write(message)) => assert!(message.contains(wanted), "{message}"),
        other => panic!("{file}: expected an error with '{wanted}', got {other:?}"),
    }
    assert!(!scratch(file).exists(), "{file} was written");
}

#[test]
fn an_input_that_gates_nothing_fails() {
    let mut cell = pair();
    cell.rects.retain(|shape| *shape != (Layer::Poly, Rect::new(190, 1630, 360, 1900)));
    cell.rect(Layer::Poly, Rect::new(190, 1660, 360, 1900));
    refused(cell, "open_gate.lef", "pin A gates no device");
}

#[test]
fn an_output_on_no_diffusion_fails() {
    let mut cell = pair();
    cell.rects.retain(|shape| *shape != (Layer::Licon1, Rect::new(390, 1165, 560, 1335)));
    refused(cell, "open_drain.lef", "pin Y reaches no source or drain");
}

#[test]
fn a_pin_shape_on_nothing_drawn_fails() {
    let mut cell = pair();
    cell.pins.retain(|pin| pin.net != "B");
    cell.pin_only("B", Layer::Met2, Rect::new(615, 1620, 785, 1950));
    refused(cell, "floating_pin.lef", "pin shape of B touches no drawn met2");
}
