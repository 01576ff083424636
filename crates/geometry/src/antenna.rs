// -----------------------------------------------------------------------------
// antenna.rs : gate and diffusion area on the net of a pin
// -----------------------------------------------------------------------------

use crate::{GeometryError, Layer, Library, Rect, Region, Result};

// Areas in nm² on one net of a cell.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub struct Areas {
    pub gate: i64,
    pub diffusion: i64,
}

// Each cut joins the conductors that it overlaps on the layers below to
// those on the layer above. Layer::Diff stands for source and drain, the
// diffusion left outside poly.
const CUTS: [(Layer, &[Layer], Layer); 4] = [
    (Layer::Licon1, &[Layer::Poly, Layer::Diff], Layer::Li1),
    (Layer::Mcon, &[Layer::Li1], Layer::Met1),
    (Layer::Via, &[Layer::Met1], Layer::Met2),
    (Layer::Via2, &[Layer::Met2], Layer::Met3),
];

const WIRES: [Layer; 5] = [Layer::Poly, Layer::Li1, Layer::Met1, Layer::Met2, Layer::Met3];

// Two shapes on one layer join when they overlap or share an edge. Corners
// alone do not join.
pub(crate) fn joins(a: &Rect, b: &Rect) -> bool {
    let across = a.x1.min(b.x1) - a.x0.max(b.x0);
    let along = a.y1.min(b.y1) - a.y0.max(b.y0);
    across >= 0 && along >= 0 && (across > 0 || along > 0)
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x1.min(b.x1) > a.x0.max(b.x0) && a.y1.min(b.y1) > a.y0.max(b.y0)
}

fn root(owner: &mut [usize], mut index: usize) -> usize {
    while owner[index] != index {
        owner[index] = owner[owner[index]];
        index = owner[index];
    }
    index
}

fn unite(owner: &mut [usize], a: usize, b: usize) {
    let (ra, rb) = (root(owner, a), root(owner, b));
    owner[ra.max(rb)] = ra.min(rb);
}

// Connectivity of a flattened cell, traced on the drawn layers alone.
pub struct Nets {
    cell: String,
    nodes: Vec<(Layer, Rect)>,
    owner: Vec<usize>,
    channels: Region,
}

impl Nets {
    pub fn of(library: &Library, name: &str) -> Result<Nets> {
        let flat = library.flatten(name)?;
        let layer = |wanted: Layer| -> Vec<Rect> {
            flat.iter().filter(|(l, _)| *l == wanted).map(|(_, rect)| *rect).collect()
        };
        let diff = Region::new(&layer(Layer::Diff));
        let poly = Region::new(&layer(Layer::Poly));

        // ---- conductors -----------------------------------------------------
        let mut nodes: Vec<(Layer, Rect)> = Vec::new();
        for wire in WIRES {
            nodes.extend(layer(wire).into_iter().map(|rect| (wire, rect)));
        }
        nodes.extend(diff.not(&poly).rects().iter().map(|rect| (Layer::Diff, *rect)));
        let mut owner: Vec<usize> = (0..nodes.len()).collect();
        for a in 0..nodes.len() {
            for b in a + 1..nodes.len() {
                if nodes[a].0 == nodes[b].0 && joins(&nodes[a].1, &nodes[b].1) {
                    unite(&mut owner, a, b);
                }
            }
        }

        // ---- cuts -----------------------------------------------------------
        for (cut, below, above) in CUTS {
            for hole in layer(cut) {
                let touched: Vec<usize> = (0..nodes.len())
                    .filter(|&i| {
                        let (on, rect) = nodes[i];
                        (on == above || below.contains(&on)) && overlaps(&rect, &hole)
                    })
                    .collect();
                for pair in touched.windows(2) {
                    unite(&mut owner, pair[0], pair[1]);
                }
            }
        }
        Ok(Nets { cell: name.to_string(), nodes, owner, channels: diff.and(&poly) })
    }

    // Gate area is poly over diffusion on the net. Diffusion area is the
    // source and drain on the net.
    pub fn areas(&mut self, net: &str, shapes: &[(Layer, Rect)]) -> Result<Areas> {
        if shapes.is_empty() {
            return Err(GeometryError::Write(format!("{}: {net} has no pin shape", self.cell)));
        }
        let mut roots = Vec::new();
        for (layer, shape) in shapes {
            let before = roots.len();
            for index in 0..self.nodes.len() {
                let (on, rect) = self.nodes[index];
                if on == *layer && joins(&rect, shape) {
                    roots.push(root(&mut self.owner, index));
                }
            }
            if roots.len() == before {
                return Err(GeometryError::Write(format!(
                    "{}: the {} pin shape of {net} touches no drawn {}",
                    self.cell,
                    layer.name(),
                    layer.name()
                )));
            }
        }
        roots.sort_unstable();
        roots.dedup();

        let mut poly = Vec::new();
        let mut diffusion = 0;
        for index in 0..self.nodes.len() {
            if roots.binary_search(&root(&mut self.owner, index)).is_err() {
                continue;
            }
            match self.nodes[index] {
                (Layer::Poly, rect) => poly.push(rect),
                (Layer::Diff, rect) => diffusion += rect.area(),
                _ => {}
            }
        }
        let gate = Region::new(&poly).and(&self.channels).area();
        Ok(Areas { gate, diffusion })
    }
}
