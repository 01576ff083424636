// -----------------------------------------------------------------------------
// writers.rs : GDS and LEF written and read back
// -----------------------------------------------------------------------------

use geometry::lef::{self, Direction, MacroClass, Port, Site, Use};
use geometry::{gds, Cell, GeometryError, Layer, Library, Orientation, Path, Rect};

fn scratch(name: &str) -> std::path::PathBuf {
    let dir = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("writers");
    std::fs::create_dir_all(&dir).unwrap();
    dir.join(name)
}

fn sample() -> Library {
    let mut child = Cell::new("child");
    child.rect(Layer::Poly, Rect::new(0, 0, 150, 1000));
    let mut top = Cell::new("top");
    top.outline = Some(Rect::new(0, 0, 920, 5440));
    top.rect(Layer::Met1, Rect::new(0, -240, 920, 240));
    top.path(Path::new(Layer::Li1, 170, &[(230, 500), (230, 2000), (690, 2000)]).unwrap());
    top.pin("A", Layer::Li1, Rect::new(145, 3000, 315, 3400));
    // the gate that A drives
    top.rect(Layer::Licon1, Rect::new(145, 3115, 315, 3285));
    top.rect(Layer::Poly, Rect::new(65, 3035, 700, 3365));
    top.rect(Layer::Diff, Rect::new(500, 2800, 650, 3600));
    top.pin("VSSV", Layer::Met1, Rect::new(0, -240, 920, 240));
    top.instance("child", 400, 100, Orientation::MX);
    let mut library = Library::new("sample");
    library.add(child);
    library.add(top);
    library
}

#[test]
fn gds_reads_back_with_the_same_shapes() {
    let library = sample();
    let path = scratch("top.gds");
    gds::write(&library, "top", &path).unwrap();

    let mut read: Vec<_> = gds::read_rects(&path, "top").unwrap();
    read.sort();
    let mut expected: Vec<_> = library.get("top").unwrap().own_rects()
        .into_iter()
        .map(|(layer, rect)| (layer.gds(geometry::Purpose::Drawing).unwrap(), rect))
        .collect();
    expected.push(((235, 4), Rect::new(0, 0, 920, 5440)));
    expected.push(((67, 16), Rect::new(145, 3000, 315, 3400)));
    expected.push(((68, 16), Rect::new(0, -240, 920, 240)));
    expected.sort();
    assert_eq!(read, expected);

    let child = gds::read_rects(&path, "child").unwrap();
    assert_eq!(child, vec![((66, 20), Rect::new(0, 0, 150, 1000))]);
}

#[test]
fn gds_is_the_same_when_rebuilt() {
    let library = sample();
    let (first, second) = (scratch("first.gds"), scratch("second.gds"));
    gds::write(&library, "top", &first).unwrap();
    gds::write(&library, "top", &second).unwrap();
    assert_eq!(std::fs::read(first).unwrap(), std::fs::read(second).unwrap());
}

#[test]
fn flattening_applies_the_mirror() {
    let flat = sample().flatten("top").unwrap();
    assert!(flat.contains(&(Layer::Poly, Rect::new(400, -900, 550, 100))));
}

#[test]
fn lef_reads_back_with_pins_and_obstructions() {
    let library = sample();
    let site = Site { name: "test_site".into(), width: 460, height: 5440 };
    let ports = vec![
        Port { name: "A".into(), direction: Direction::Input, usage: Use::Signal },
        Port { name: "VSSV".into(), direction: Direction::Inout, usage: Use::Ground },
    ];
    let view = lef::abstract_of(&library, "top", &ports, MacroClass::Core, &site).unwrap();
    let path = scratch("top.lef");
    lef::write(&lef::macro_library(vec![view]), &path, "# test\n").unwrap();

    let read = lef::read(&path).unwrap();
    let cell = &read.macros[0];
    assert_eq!(cell.name, "top");
    assert_eq!(cell.pins.iter().map(|p| p.name.as_str()).collect::<Vec<_>>(), ["A", "VSSV"]);
    assert_eq!(cell.site.as_deref(), Some("test_site"));
    assert_eq!(cell.obs.len(), 1);
    assert_eq!(cell.obs[0].layer_name, "li1");

    let site_path = scratch("site.lef");
    lef::write(&lef::site_library(&site), &site_path, "").unwrap();
    let text = std::fs::read_to_string(&site_path).unwrap();
    assert!(text.contains("\nSITE test_site") && !text.contains("SITE test_site ;"));
    assert!(text.contains("\nEND test_site") && !text.contains("END test_site ;"));
}

#[test]
fn a_port_without_a_shape_fails() {
    let site = Site { name: "test_site".into(), width: 460, height: 5440 };
    let ports = vec![Port { name: "B".into(), direction: Direction::Input, usage: Use::Signal }];
    assert!(lef::abstract_of(&sample(), "top", &ports, MacroClass::Core, &site).is_err());
}

#[test]
fn unknown_layer_fails() {
    assert_eq!(Layer::by_name("met1").unwrap(), Layer::Met1);
    assert_eq!(Layer::by_name("nokit_metal9"), Err(GeometryError::UnknownLayer("nokit_metal9".into())));
}

#[test]
fn non_manhattan_path_fails() {
    let bent = Path::new(Layer::Met1, 140, &[(0, 0), (100, 100)]);
    assert!(matches!(bent, Err(GeometryError::NotManhattan { .. })));
    assert!(Path::new(Layer::Met1, 140, &[(0, 0)]).is_err());
}

#[test]
fn off_grid_shape_fails_to_write() {
    let mut cell = Cell::new("off");
    cell.rect(Layer::Met1, Rect::new(0, 0, 142, 300));
    let mut library = Library::new("off");
    library.add(cell);
    assert_eq!(gds::write(&library, "off", scratch("off.gds")), Err(GeometryError::OffGrid(142)));
}

// ---- pins and obstructions ----------------------------------------------------

fn rects_of(geometries: &[lef21::LefLayerGeometries], layer: &str) -> Vec<(String, String, String, String)> {
    let mut found = Vec::new();
    for group in geometries.iter().filter(|g| g.layer_name == layer) {
        for shape in &group.geometries {
            if let lef21::LefGeometry::Shape(lef21::LefShape::Rect(a, b)) = shape {
                found.push((a.x.to_string(), a.y.to_string(), b.x.to_string(), b.y.to_string()));
            }
        }
    }
    found.sort();
    found
}

fn corners(x0: &str, y0: &str, x1: &str, y1: &str) -> (String, String, String, String) {
    (x0.into(), y0.into(), x1.into(), y1.into())
}

fn wired() -> Library {
    let mut cell = Cell::new("wired");
    cell.outline = Some(Rect::new(0, 0, 1840, 5440));
    cell.pin("VSSV", Layer::Met1, Rect::new(0, -240, 1840, 240));
    cell.pin("A", Layer::Li1, Rect::new(145, 2815, 315, 3145));
    // li1 column through the pin, and a stub that reaches the pin only through it
    cell.rect(Layer::Li1, Rect::new(145, 1000, 315, 4000));
    cell.rect(Layer::Li1, Rect::new(315, 3800, 700, 4000));
    // the gate that A drives
    cell.rect(Layer::Licon1, Rect::new(145, 2895, 315, 3065));
    cell.rect(Layer::Poly, Rect::new(65, 2815, 900, 3145));
    cell.rect(Layer::Diff, Rect::new(700, 2600, 850, 3400));
    // li1 meeting the stub at a corner only, and li1 of another net
    cell.rect(Layer::Li1, Rect::new(700, 4000, 900, 4300));
    cell.rect(Layer::Li1, Rect::new(1065, 1000, 1235, 2000));
    // met1 strap abutting the rail, and met1 clear of it
    cell.rect(Layer::Met1, Rect::new(575, 240, 805, 2000));
    cell.rect(Layer::Met1, Rect::new(1035, 500, 1265, 2000));
    let mut library = Library::new("wired");
    library.add(cell);
    library
}

fn wired_ports() -> Vec<Port> {
    vec![
        Port { name: "A".into(), direction: Direction::Input, usage: Use::Signal },
        Port { name: "VSSV".into(), direction: Direction::Inout, usage: Use::Ground },
    ]
}

#[test]
fn metal_joining_a_pin_belongs_to_the_pin() {
    let site = Site { name: "test_site".into(), width: 460, height: 5440 };
    let view = lef::abstract_of(&wired(), "wired", &wired_ports(), MacroClass::Core, &site).unwrap();
    let pin = |name: &str| view.pins.iter().find(|p| p.name == name).unwrap().ports[0].layers.clone();

    assert_eq!(
        rects_of(&pin("A"), "li1"),
        [corners("0.145", "1", "0.315", "4"), corners("0.315", "3.8", "0.7", "4")]
    );
    assert_eq!(
        rects_of(&pin("VSSV"), "met1"),
        [corners("0", "-0.24", "1.84", "0.24"), corners("0.575", "0.24", "0.805", "2")]
    );
    assert_eq!(
        rects_of(&view.obs, "li1"),
        [corners("0.7", "4", "0.9", "4.3"), corners("1.065", "1", "1.235", "2")]
    );
    assert_eq!(rects_of(&view.obs, "met1"), [corners("1.035", "0.5", "1.265", "2")]);
}

#[test]
fn metal_joining_two_pins_fails() {
    let mut library = wired();
    let mut cell = library.get("wired").unwrap().clone();
    cell.pin("B", Layer::Li1, Rect::new(145, 4500, 315, 4800));
    cell.rect(Layer::Li1, Rect::new(145, 3900, 315, 4600));
    library.add(cell);
    let mut ports = wired_ports();
    ports.push(Port { name: "B".into(), direction: Direction::Input, usage: Use::Signal });
    let site = Site { name: "test_site".into(), width: 460, height: 5440 };
    let result = lef::abstract_of(&library, "wired", &ports, MacroClass::Core, &site);
    assert!(matches!(result, Err(GeometryError::Write(message)) if message.contains("A and B")));
}

// ---- statement text -----------------------------------------------------------

#[test]
fn semicolons_stand_apart() {
    assert_eq!(lef::spaced_semicolons("    CLASS CORE;\n"), "    CLASS CORE ;\n");
    assert_eq!(lef::spaced_semicolons("SIZE 0.46 BY 5.44 ; \n"), "SIZE 0.46 BY 5.44 ; \n");
    assert_eq!(lef::spaced_semicolons("END\n;\nA;"), "END\n;\nA ;");
    assert_eq!(lef::spaced_semicolons(""), "");
}
