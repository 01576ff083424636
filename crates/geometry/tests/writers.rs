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
