// -----------------------------------------------------------------------------
// cell.rs : cells, instances, arrays and libraries
// -----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::{GeometryError, Label, Layer, Path, Pin, Point, Rect, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Orientation {
    R0,
    MX,
    MY,
    R180,
}

impl Orientation {
    pub fn apply(self, point: Point) -> Point {
        match self {
            Orientation::R0 => point,
            Orientation::MX => Point::new(point.x, -point.y),
            Orientation::MY => Point::new(-point.x, point.y),
            Orientation::R180 => Point::new(-point.x, -point.y),
        }
    }

    pub fn apply_rect(self, rect: &Rect) -> Rect {
        let a = self.apply(Point::new(rect.x0, rect.y0));
        let b = self.apply(Point::new(rect.x1, rect.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub origin: Point,
    pub orientation: Orientation,
}

impl Instance {
    pub fn place(&self, rect: &Rect) -> Rect {
        self.orientation.apply_rect(rect).shift(self.origin.x, self.origin.y)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Array {
    pub cell: String,
    pub origin: Point,
    pub columns: u32,
    pub rows: u32,
    pub pitch_x: i64,
    pub pitch_y: i64,
}

impl Array {
    pub fn instances(&self) -> Vec<Instance> {
        let mut placed = Vec::new();
        for row in 0..self.rows as i64 {
            for column in 0..self.columns as i64 {
                placed.push(Instance {
                    cell: self.cell.clone(),
                    origin: Point::new(
                        self.origin.x + column * self.pitch_x,
                        self.origin.y + row * self.pitch_y,
                    ),
                    orientation: Orientation::R0,
                });
            }
        }
        placed
    }
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Cell {
    pub name: String,
    pub rects: Vec<(Layer, Rect)>,
    pub paths: Vec<Path>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
    pub arrays: Vec<Array>,
    pub outline: Option<Rect>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell { name: name.into(), ..Default::default() }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) -> &mut Cell {
        assert!(!rect.is_empty(), "empty rectangle on {} in {}", layer.name(), self.name);
        self.rects.push((layer, rect));
        self
    }

    pub fn path(&mut self, path: Path) -> &mut Cell {
        self.paths.push(path);
        self
    }

    // A port: the drawn shape, the pin shape and a label at its centre.
    pub fn pin(&mut self, net: &str, layer: Layer, rect: Rect) -> &mut Cell {
        self.rect(layer, rect);
        self.pin_only(net, layer, rect)
    }

    // A port on a shape that is drawn elsewhere, such as the substrate.
    pub fn pin_only(&mut self, net: &str, layer: Layer, rect: Rect) -> &mut Cell {
        self.pins.push(Pin { net: net.to_string(), layer, rect });
        self.labels.push(Label { text: net.to_string(), layer, at: rect.centre() });
        self
    }

    pub fn instance(&mut self, cell: &str, x: i64, y: i64, orientation: Orientation) -> &mut Cell {
        self.instances.push(Instance {
            cell: cell.to_string(),
            origin: Point::new(x, y),
            orientation,
        });
        self
    }

    pub fn array(&mut self, array: Array) -> &mut Cell {
        self.arrays.push(array);
        self
    }

    // Every rectangle of this cell alone, paths broken into rectangles.
    pub fn own_rects(&self) -> Vec<(Layer, Rect)> {
        let mut all = self.rects.clone();
        for path in &self.paths {
            all.extend(path.rects().into_iter().map(|rect| (path.layer, rect)));
        }
        all
    }
}

#[derive(Debug, Clone, Default)]
pub struct Library {
    pub name: String,
    pub cells: BTreeMap<String, Cell>,
}

impl Library {
    pub fn new(name: impl Into<String>) -> Library {
        Library { name: name.into(), cells: BTreeMap::new() }
    }

    pub fn add(&mut self, cell: Cell) {
        self.cells.insert(cell.name.clone(), cell);
    }

    pub fn get(&self, name: &str) -> Result<&Cell> {
        self.cells.get(name).ok_or_else(|| GeometryError::UnknownCell(name.to_string()))
    }

    // All rectangles of a cell with its instances and arrays flattened.
    pub fn flatten(&self, name: &str) -> Result<Vec<(Layer, Rect)>> {
        let cell = self.get(name)?;
        let mut all = cell.own_rects();
        let mut placed: Vec<Instance> = cell.instances.clone();
        for array in &cell.arrays {
            placed.extend(array.instances());
        }
        for instance in placed {
            for (layer, rect) in self.flatten(&instance.cell)? {
                all.push((layer, instance.place(&rect)));
            }
        }
        Ok(all)
    }

    // Cells in an order where every child comes before its parents.
    pub fn ordered(&self) -> Result<Vec<&Cell>> {
        let mut order: Vec<&Cell> = Vec::new();
        fn visit<'a>(library: &'a Library, name: &str, order: &mut Vec<&'a Cell>) -> Result<()> {
            if order.iter().any(|cell| cell.name == name) {
                return Ok(());
            }
            let cell = library.get(name)?;
            for child in cell.instances.iter().map(|i| &i.cell).chain(cell.arrays.iter().map(|a| &a.cell)) {
                visit(library, child, order)?;
            }
            order.push(cell);
            Ok(())
        }
        for name in self.cells.keys() {
            visit(self, name, &mut order)?;
        }
        Ok(order)
    }
}
