// -----------------------------------------------------------------------------
// butterfly.rs : butterfly noise margin of a storage pair
// -----------------------------------------------------------------------------

use std::fmt::Write;
use std::path::{Path, PathBuf};

use characterize::corners::Corner;
use characterize::{deck, ngspice};

use crate::storage;
use crate::{refuse, refusal, Error, Result};

// A curve needs this many points. A rise of the output smaller than NOISE
// is taken as ngspice's round-off, and a larger one refuses the curve.
pub const MIN_POINTS: usize = 21;
pub const NOISE: f64 = 1e-4;

pub const MIN_DRAWS: usize = 30;
pub const DRAWS: usize = 30;
pub const SEED: u64 = 1;

// The loop gates are swept by a ramp over RAMP seconds, read at POINTS
// steps. A ramp 100 times slower moved no lobe of 30 ISOLAT_2 draws by
// more than 0.1 mV.
pub const RAMP: f64 = 1e-3;
pub const POINTS: usize = 360;

const CURVES: &str = "curves.txt";

// The kit's start-up settings, as sign-off gives them to its own runs, so a
// seed draws the same devices here as in a sign-off sample. ngspice reads
// this file only where sign-off has not named its own.
const INIT: &str = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";

// ---- curves and squares -------------------------------------------------------

// One half of the pair as a transfer curve: the output node as the gates of
// the other node are swept.
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub input: Vec<f64>,
    pub output: Vec<f64>,
}

pub fn check(curve: &Curve, file: &str, what: &str) -> Result<()> {
    let fail = |detail: String| refuse(file, 0, "curve", format!("{what}: {detail}"));
    if curve.input.len() != curve.output.len() {
        return fail(format!("{} inputs against {} outputs", curve.input.len(), curve.output.len()));
    }
    if curve.input.len() < MIN_POINTS {
        return fail(format!("{} points, fewer than {MIN_POINTS}", curve.input.len()));
    }
    if let Some(index) = curve.input.iter().chain(&curve.output).position(|v| !v.is_finite()) {
        return fail(format!("value {} is not a finite number", index % curve.input.len() + 1));
    }
    for pair in curve.input.windows(2) {
        if pair[1] <= pair[0] {
            return fail(format!("the input does not rise from {} V to {} V", pair[0], pair[1]));
        }
    }
    for (index, pair) in curve.output.windows(2).enumerate() {
        if pair[1] - pair[0] > NOISE {
            return fail(format!(
                "not monotonic, the output rises by {:.3} mV at {} V",
                (pair[1] - pair[0]) * 1e3,
                curve.input[index + 1]
            ));
        }
    }
    let middle = (curve.input[0] + curve.input[curve.input.len() - 1]) / 2.0;
    if !(curve.output[0] > middle && curve.output[curve.output.len() - 1] < middle) {
        return fail(format!("does not invert, the output is not above {middle} V at the start and below it at the end"));
    }
    Ok(())
}

// Sides of the largest squares in the two lobes (V), where the first storage
// node is low and where it is high.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Butterfly {
    pub low: f64,
    pub high: f64,
}

impl Butterfly {
    pub fn margin(&self) -> f64 {
        self.low.min(self.high)
    }

    // The first node's level in the smaller lobe.
    pub fn weaker(&self) -> &'static str {
        if self.low <= self.high {
            "low"
        } else {
            "high"
        }
    }
}

// A curve turned by 45 degrees: u across the diagonal, v along it, in
// ascending u.
struct Turned {
    u: Vec<f64>,
    v: Vec<f64>,
}

impl Turned {
    fn new(points: Vec<(f64, f64)>) -> Option<Turned> {
        let root = std::f64::consts::SQRT_2;
        let u: Vec<f64> = points.iter().map(|(x, y)| (x - y) / root).collect();
        let v: Vec<f64> = points.iter().map(|(x, y)| (x + y) / root).collect();
        u.windows(2).all(|pair| pair[1] > pair[0]).then_some(Turned { u, v })
    }

    fn at(&self, u: f64) -> f64 {
        let index = self.u.partition_point(|&w| w < u);
        if index == 0 {
            return self.v[0];
        }
        if index == self.u.len() {
            return self.v[index - 1];
        }
        let (u0, u1) = (self.u[index - 1], self.u[index]);
        let (v0, v1) = (self.v[index - 1], self.v[index]);
        v0 + (v1 - v0) * (u - u0) / (u1 - u0)
    }
}

// forward is the second node against the first, back the first against the
// second. In the plane of the two nodes, the largest square of a lobe has
// two corners on a line of slope one, one on each curve, so its side is the
// largest gap between the curves along that line over the square root of two.
// Both curves are straight between their points, so the largest gap lies on
// a point of one of them.
//
// Each lobe is taken on its own side of a split, and the split is the point
// that leaves the larger smaller square, and of those the larger other one.
// For a bistable pair that is the metastable point. Without one the gap on
// the wrong side of the single crossing is no lobe, and both sides come out
// at zero or below.
pub fn butterfly(forward: &Curve, back: &Curve, file: &str, what: &str) -> Result<Butterfly> {
    check(forward, file, &format!("{what}, forward curve"))?;
    check(back, file, &format!("{what}, back curve"))?;
    let turned = |points: Vec<(f64, f64)>, name: &str| {
        Turned::new(points).ok_or_else(|| refusal(file, 0, "curve", format!("{what}, {name} curve: not monotonic after turning")))
    };
    let forward = turned(forward.input.iter().copied().zip(forward.output.iter().copied()).collect(), "forward")?;
    let back = turned(back.output.iter().copied().zip(back.input.iter().copied()).rev().collect(), "back")?;

    let start = forward.u[0].max(back.u[0]);
    let end = forward.u[forward.u.len() - 1].min(back.u[back.u.len() - 1]);
    if start >= end {
        return refuse(file, 0, "curve", format!("{what}: the two curves do not overlap"));
    }
    let mut points: Vec<f64> = forward.u.iter().chain(&back.u).copied().filter(|&u| u > start && u < end).collect();
    points.extend([start, end]);
    points.sort_by(f64::total_cmp);
    let gaps: Vec<f64> = points.iter().map(|&u| forward.at(u) - back.at(u)).collect();

    // largest gap either way up to and from each point
    let mut before = Vec::with_capacity(gaps.len());
    let mut most = f64::NEG_INFINITY;
    for gap in &gaps {
        most = most.max(*gap);
        before.push(most);
    }
    let mut after = vec![f64::NEG_INFINITY; gaps.len()];
    most = f64::NEG_INFINITY;
    for (index, gap) in gaps.iter().enumerate().rev() {
        most = most.max(-gap);
        after[index] = most;
    }

    let root = std::f64::consts::SQRT_2;
    let mut best: Option<Butterfly> = None;
    for (low, high) in before.iter().zip(&after) {
        let candidate = Butterfly { low: low / root, high: high / root };
        let better = |b: Butterfly| {
            candidate.margin() > b.margin() || (candidate.margin() == b.margin() && candidate.low + candidate.high > b.low + b.high)
        };
        if best.is_none_or(better) {
            best = Some(candidate);
        }
    }
    best.ok_or_else(|| refusal(file, 0, "curve", format!("{what}: no point where the curves overlap")))
}

// ---- spread of the draws ------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Spread {
    pub draws: usize,
    pub mean: f64,
    pub sigma: f64,
    pub least: f64,
    pub least_draw: usize,
}

impl Spread {
    pub fn sigmas(&self) -> f64 {
        self.mean / self.sigma
    }
}

// Sample standard deviation, as sign-off takes it over samples.
pub fn spread(margins: &[f64], file: &str) -> Result<Spread> {
    if margins.len() < MIN_DRAWS {
        return refuse(file, 0, "draws", format!("{} draws, fewer than {MIN_DRAWS}", margins.len()));
    }
    if let Some(index) = margins.iter().position(|m| !m.is_finite()) {
        return refuse(file, 0, "draws", format!("draw {} has no finite margin", index + 1));
    }
    // A draw at or below zero has lost one of its states, and the mean over
    // sigma of the others would hide it.
    if let Some(index) = margins.iter().position(|m| *m <= 0.0) {
        return refuse(
            file,
            0,
            "draws",
            format!("draw {} holds no state: its smaller lobe is {} mV", index + 1, millivolts(margins[index])),
        );
    }
    if margins.iter().all(|m| *m == margins[0]) {
        return refuse(file, 0, "draws", format!("all {} draws gave the same margin, so mismatch did not act", margins.len()));
    }
    let count = margins.len() as f64;
    let mean = margins.iter().sum::<f64>() / count;
    let sigma = (margins.iter().map(|m| (m - mean).powi(2)).sum::<f64>() / (count - 1.0)).sqrt();
    let mut least_draw = 0;
    for (index, margin) in margins.iter().enumerate() {
        if *margin < margins[least_draw] {
            least_draw = index;
        }
    }
    Ok(Spread { draws: margins.len(), mean, sigma, least: margins[least_draw], least_draw: least_draw + 1 })
}

// ---- retention bias -----------------------------------------------------------

// Pin levels that hold a cell in retention with its loop's clocked inverter
// on. VSSV stands at VDD, as in standby, so a VSSV-domain driver of a data
// pin gives VDD.
#[derive(Debug, Clone, PartialEq)]
pub struct Retention {
    pub cell: &'static str,
    pub high: &'static [&'static str],
    pub low: &'static [&'static str],
    pub outputs: &'static [&'static str],
}

const SUPPLIES_HIGH: &[&str] = &["VPWR", "VPB", "VSSV"];
const SUPPLIES_LOW: &[&str] = &["VGND", "VNB"];

pub const RETENTION: &[Retention] = &[
    Retention { cell: "ISOLAT_2", high: &["A", "FENCE"], low: &[], outputs: &["X"] },
    Retention { cell: "RDFF_1", high: &["D", "RET"], low: &["CLK"], outputs: &["Q"] },
];

pub fn retention(cell: &str) -> Result<&'static Retention> {
    let names: Vec<&str> = RETENTION.iter().map(|r| r.cell).collect();
    RETENTION
        .iter()
        .find(|r| r.cell == cell)
        .ok_or_else(|| Error(format!("rule cell: {cell} has no retention bias for the butterfly ({})", names.join(", "))))
}

// ---- models -------------------------------------------------------------------

// Lines that load the device models, and the supply that they set.
#[derive(Debug, Clone, PartialEq)]
pub struct Models {
    pub lines: String,
    pub vdd: f64,
    pub label: String,
}

// The kit's models at a corner, with its mismatch models and a seed when
// one is given.
pub fn corner_models(corner: &Corner, seed: Option<u64>) -> Result<Models> {
    let library = ngspice::models()?;
    let mut lines = match seed {
        Some(seed) => format!(".lib {} {}_mm\n.option seed={seed}\n", library.display(), corner.process),
        None => format!(".lib {} {}\n", library.display(), corner.process),
    };
    write!(lines, ".temp {}\n.param vdd={}\n", corner.temp, corner.vdd).ok();
    let label = match seed {
        Some(seed) => format!("{} with mismatch, seed {seed}", corner.name),
        None => format!("{}, nominal", corner.name),
    };
    Ok(Models { lines, vdd: corner.vdd, label })
}

// A header written by sign-off for a command bench. Its last .param vdd sets
// the supply, as it does in ngspice.
pub fn header_models(path: &Path) -> Result<Models> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| refusal(&file, 0, "file", e.to_string()))?;
    let mut vdd = None;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !words.first().is_some_and(|w| w.eq_ignore_ascii_case(".param")) {
            continue;
        }
        let joined = words[1..].join(" ").replace(" = ", "=").replace("= ", "=").replace(" =", "=");
        for pair in joined.split_whitespace() {
            if let Some((name, value)) = pair.split_once('=') {
                if name.eq_ignore_ascii_case("vdd") {
                    match value.parse::<f64>() {
                        Ok(volts) if volts.is_finite() && volts > 0.0 => vdd = Some(volts),
                        _ => return refuse(&file, number + 1, "header", format!("vdd = {value} is not a supply in V")),
                    }
                }
            }
        }
    }
    let vdd = vdd.ok_or_else(|| refusal(&file, 0, "header", "no .param vdd"))?;
    let absolute = std::fs::canonicalize(path).map_err(|e| refusal(&file, 0, "file", e.to_string()))?;
    Ok(Models { lines: format!(".include {}\n", absolute.display()), vdd, label: format!("models of {file}") })
}

// ---- decks --------------------------------------------------------------------

// Every copy of the opened cell takes its own mismatch, and one source
// drives the loop gates of both nodes of every copy, so one sweep gives both
// curves of each copy. The sweep is a slow transient ramp rather than a DC
// sweep, because ngspice in HSPICE mode (set by sign-off's start-up file)
// solves every DC point from its junction guesses, and 30 RDFF_1 copies then
// took over 10 minutes.
pub struct Bench {
    pub netlist: String,
    pub deck: String,
    pub nodes: [String; 2],
    pub copies: usize,
}

fn node(name: &str, copy: usize) -> String {
    format!("{}_{copy}", name.to_lowercase())
}

pub fn bench(cell: &storage::Cell, nodes: [&str; 2], bias: &Retention, models: &Models, copies: usize) -> Result<Bench> {
    if copies == 0 {
        return refuse(&cell.file, 0, "draws", "no copy of the cell to simulate");
    }
    let (netlist, names) = cell.open_loop(nodes)?;
    let vdd = models.vdd;

    let mut levels = Vec::new();
    for port in &cell.ports {
        let level = if SUPPLIES_HIGH.contains(&port.as_str()) || bias.high.contains(&port.as_str()) {
            "vdd"
        } else if SUPPLIES_LOW.contains(&port.as_str()) || bias.low.contains(&port.as_str()) {
            "0"
        } else if bias.outputs.contains(&port.as_str()) {
            ""
        } else {
            return refuse(&cell.file, 0, "bias", format!("port {port} of {} has no level in its retention bias", cell.name));
        };
        levels.push((port.clone(), level));
    }
    for pin in bias.high.iter().chain(bias.low).chain(bias.outputs) {
        if !cell.ports.iter().any(|p| p == pin) {
            return refuse(&cell.file, 0, "bias", format!("{} has no port {pin}", cell.name));
        }
    }

    let mut deck = format!("* butterfly of {}, {}\n{}", cell.name, models.label, models.lines);
    writeln!(
        deck,
        ".include open.spice\n.options method=gear gmin={:e}\nvdd vdd 0 {vdd}\nvsweep sweep 0 pwl(0 0 {RAMP:e} {vdd})",
        deck::GMIN
    )
    .ok();
    for copy in 1..=copies {
        let mut wires: Vec<String> =
            levels.iter().map(|(port, level)| if level.is_empty() { node(port, copy) } else { level.to_string() }).collect();
        for name in &names {
            wires.push(node(name, copy));
            wires.push("sweep".into());
        }
        writeln!(deck, "x{copy} {} {}", wires.join(" "), cell.name).ok();
    }
    let mut probes = vec!["v(sweep)".to_string()];
    probes.extend((1..=copies).flat_map(|c| names.iter().map(move |n| format!("v({})", node(n, c)))));
    let step = RAMP / POINTS as f64;
    write!(
        deck,
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\ntran {step:e} {RAMP:e} 0 {step:e}\n\
         linearize {probes}\nwrdata {CURVES} {probes}\n.endc\n.end\n",
        probes = probes.join(" ")
    )
    .ok();
    Ok(Bench { netlist, deck, nodes: names, copies })
}

// ---- runs ---------------------------------------------------------------------

// The table that wrdata writes: a name row, then one row a time point with
// the time first.
pub fn read_table(text: &str, file: &str) -> Result<(Vec<String>, Vec<Vec<f64>>)> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
    let names: Vec<String> = match lines.next() {
        Some((_, line)) => line.split_whitespace().map(String::from).collect(),
        None => return refuse(file, 0, "table", "empty"),
    };
    let mut rows = Vec::new();
    for (number, line) in lines {
        let mut row = Vec::new();
        for word in line.split_whitespace() {
            match word.parse::<f64>() {
                Ok(value) if value.is_finite() => row.push(value),
                _ => return refuse(file, number + 1, "table", format!("'{word}' is not a finite number")),
            }
        }
        if row.len() != names.len() {
            return refuse(file, number + 1, "table", format!("{} values under {} names", row.len(), names.len()));
        }
        rows.push(row);
    }
    Ok((names, rows))
}

pub fn curves_of(bench: &Bench, text: &str, file: &str) -> Result<Vec<(Curve, Curve)>> {
    let (names, rows) = read_table(text, file)?;
    let column = |name: String| {
        names.iter().position(|n| n.eq_ignore_ascii_case(&name)).ok_or_else(|| refusal(file, 1, "table", format!("no column {name}")))
    };
    let sweep = column("v(sweep)".to_string())?;
    let input: Vec<f64> = rows.iter().map(|r| r[sweep]).collect();
    let mut pairs = Vec::new();
    for copy in 1..=bench.copies {
        let first = column(format!("v({})", node(&bench.nodes[0], copy)))?;
        let second = column(format!("v({})", node(&bench.nodes[1], copy)))?;
        let forward = Curve { input: input.clone(), output: rows.iter().map(|r| r[second]).collect() };
        let back = Curve { input: input.clone(), output: rows.iter().map(|r| r[first]).collect() };
        pairs.push((forward, back));
    }
    Ok(pairs)
}

// Runs the deck with run(folder, deck) and reads every copy's butterfly.
pub fn simulate(bench: &Bench, folder: &Path, run: impl Fn(&Path, &str) -> Result<String>) -> Result<Vec<Butterfly>> {
    let named = |path: &Path, e: std::io::Error| refusal(&path.display().to_string(), 0, "file", e.to_string());
    std::fs::create_dir_all(folder).map_err(|e| named(folder, e))?;
    let curves = folder.join(CURVES);
    if curves.exists() {
        std::fs::remove_file(&curves).map_err(|e| named(&curves, e))?;
    }
    let netlist = folder.join("open.spice");
    std::fs::write(&netlist, &bench.netlist).map_err(|e| named(&netlist, e))?;
    let init = folder.join(".spiceinit");
    std::fs::write(&init, INIT).map_err(|e| named(&init, e))?;
    run(folder, &bench.deck)?;

    let file = curves.display().to_string();
    let text = std::fs::read_to_string(&curves).map_err(|e| refusal(&file, 0, "file", format!("ngspice wrote no curves: {e}")))?;
    let pairs = curves_of(bench, &text, &file)?;
    let mut butterflies = Vec::new();
    for (index, (forward, back)) in pairs.iter().enumerate() {
        butterflies.push(butterfly(forward, back, &file, &format!("copy {}", index + 1))?);
    }
    Ok(butterflies)
}

pub fn ngspice_run(folder: &Path, deck: &str) -> Result<String> {
    ngspice::run(folder, deck).map_err(Error::from)
}

// ---- study --------------------------------------------------------------------

pub enum Source {
    // The corner's nominal butterfly, then its Monte Carlo with this seed.
    Corner { corner: Corner, seed: u64 },
    // A sign-off header with the mismatch models of one sample.
    Header(PathBuf),
}

pub struct Study {
    pub cell: String,
    pub nodes: [String; 2],
    pub netlist: PathBuf,
    pub source: Source,
    pub draws: usize,
    pub out: PathBuf,
}

fn millivolts(volts: f64) -> String {
    format!("{:.1}", volts * 1e3)
}

fn spread_lines(text: &mut String, spread: &Spread, butterflies: &[Butterfly], first: &str) {
    let weaker_low = butterflies.iter().filter(|b| b.weaker() == "low").count();
    writeln!(
        text,
        "least draw {} with {first} {} in its smaller lobe; the smaller lobe had {first} low in {weaker_low} of {} draws",
        spread.least_draw,
        butterflies[spread.least_draw - 1].weaker(),
        spread.draws
    )
    .ok();
    writeln!(text, "draws = {}", spread.draws).ok();
    writeln!(text, "snm_mean_mv = {}", millivolts(spread.mean)).ok();
    writeln!(text, "snm_sigma_mv = {}", millivolts(spread.sigma)).ok();
    writeln!(text, "snm_least_mv = {}", millivolts(spread.least)).ok();
    writeln!(text, "snm_sigmas = {:.2}", spread.sigmas()).ok();
}

pub fn run(study: &Study) -> Result<String> {
    if study.draws < MIN_DRAWS {
        return refuse("escrow butterfly", 0, "draws", format!("{} draws, fewer than {MIN_DRAWS}", study.draws));
    }
    let cell = storage::read(&study.netlist, &study.cell)?;
    let bias = retention(&study.cell)?;
    let nodes = [study.nodes[0].as_str(), study.nodes[1].as_str()];
    let mut text = format!("{} butterfly, VSSV at VDD, from {}\n", study.cell, study.netlist.display());

    let (models, folder) = match &study.source {
        Source::Header(path) => (header_models(path)?, study.out.join("butterfly")),
        Source::Corner { corner, seed } => {
            let nominal = corner_models(corner, None)?;
            let bench = bench(&cell, nodes, bias, &nominal, 1)?;
            let first = bench.nodes[0].clone();
            let butterfly = simulate(&bench, &study.out.join(&study.cell).join("nominal"), ngspice_run)?[0];
            let (low, high) = (millivolts(butterfly.low), millivolts(butterfly.high));
            writeln!(text, "{}: lobe with {first} low {low} mV, with {first} high {high} mV", nominal.label).ok();
            writeln!(text, "snm_mv = {}", millivolts(butterfly.margin())).ok();
            (corner_models(corner, Some(*seed))?, study.out.join(&study.cell).join("draws"))
        }
    };

    let bench = bench(&cell, nodes, bias, &models, study.draws)?;
    let butterflies = simulate(&bench, &folder, ngspice_run)?;
    let margins: Vec<f64> = butterflies.iter().map(Butterfly::margin).collect();
    let spread = spread(&margins, &folder.join(CURVES).display().to_string())?;
    writeln!(text, "{}: {} copies in one deck", models.label, study.draws).ok();
    spread_lines(&mut text, &spread, &butterflies, &bench.nodes[0]);

    if let Source::Corner { .. } = study.source {
        crate::write_whole(&study.out, &format!("{}.txt", study.cell), &text)?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;

    // A straight-line inverter: VDD below low, 0 above high, a line between.
    fn inverter(low: f64, high: f64, input: f64) -> f64 {
        (VDD * (high - input) / (high - low)).clamp(0.0, VDD)
    }

    // Inputs on a 1 mV grid, so every corner of the lines below is a point.
    fn curve(low: f64, high: f64) -> Curve {
        let input: Vec<f64> = (0..=1800).map(|i| i as f64 / 1000.0).collect();
        let output = input.iter().map(|&x| inverter(low, high, x)).collect();
        Curve { input, output }
    }

    fn near(value: f64, expected: f64, tolerance: f64) -> bool {
        (value - expected).abs() <= tolerance
    }

    // Two equal inverters switching from 0.7 V to 1.1 V. From the corner of
    // one at (0, 1.1) a square of side 0.7 reaches the other's corner at
    // (0.7, 1.8), and neither curve lets a larger one in, so both lobes are 0.7 V.
    #[test]
    fn straight_line_inverters_by_hand() {
        let pair = butterfly(&curve(0.7, 1.1), &curve(0.7, 1.1), "x", "hand").unwrap();
        assert!(near(pair.low, 0.7, 1e-9) && near(pair.high, 0.7, 1e-9), "{pair:?}");
    }

    // Near-step inverters at 0.7 V (forward) and 0.9 V (back) leave the lobes
    // [0, 0.7] by [0.9, 1.8] and [0.7, 1.8] by [0, 0.9], squares of 0.7 and
    // 0.9 V. The 1 mV slope adds at most 0.2 mV.
    #[test]
    fn the_smaller_lobe_in_either_order() {
        let (early, late) = (curve(0.7, 0.701), curve(0.9, 0.901));
        let pair = butterfly(&early, &late, "x", "skewed").unwrap();
        assert!(near(pair.low, 0.7, 2e-4) && near(pair.high, 0.9, 2e-4), "{pair:?}");
        assert!(near(pair.margin(), 0.7, 2e-4) && pair.weaker() == "low");

        let pair = butterfly(&late, &early, "x", "skewed").unwrap();
        assert!(near(pair.low, 0.9, 2e-4) && near(pair.high, 0.7, 2e-4), "{pair:?}");
        assert!(near(pair.margin(), 0.7, 2e-4) && pair.weaker() == "high");
    }

    // Inverters of gain one half cross once, and the gap beside that crossing
    // is no lobe.
    #[test]
    fn a_pair_without_two_states_has_no_margin() {
        let input: Vec<f64> = (0..=1800).map(|i| i as f64 / 1000.0).collect();
        let output: Vec<f64> = input.iter().map(|&x| 0.9 + 0.5 * (0.9 - x)).collect();
        let weak = Curve { input, output };
        let pair = butterfly(&weak, &weak, "x", "weak").unwrap();
        assert!(pair.low <= 1e-9 && pair.high <= 1e-9, "{pair:?}");
    }

    #[test]
    fn short_garbled_or_rising_curves_fail() {
        let good = curve(0.7, 1.1);
        let cut = |points: usize| {
            let input: Vec<f64> = (0..points).map(|i| VDD * i as f64 / (points - 1) as f64).collect();
            Curve { output: input.iter().map(|&x| inverter(0.7, 1.1, x)).collect(), input }
        };
        let few = check(&cut(MIN_POINTS - 1), "c.txt", "copy 1").unwrap_err().0;
        assert!(few.contains("20 points, fewer than 21"), "{few}");
        assert!(check(&cut(MIN_POINTS), "c.txt", "copy 1").is_ok());

        let mut rising = good.clone();
        rising.output[1500] += NOISE * 1.1;
        let message = check(&rising, "c.txt", "copy 1").unwrap_err().0;
        assert!(message.starts_with("c.txt: rule curve: copy 1: not monotonic"), "{message}");
        let mut noisy = good.clone();
        noisy.output[1500] += NOISE * 0.9;
        assert!(check(&noisy, "c.txt", "copy 1").is_ok());

        let mut nan = good.clone();
        nan.output[3] = f64::NAN;
        assert!(check(&nan, "c.txt", "copy 1").unwrap_err().0.contains("value 4 is not a finite number"));
        let mut flat = good.clone();
        flat.input[5] = flat.input[4];
        assert!(check(&flat, "c.txt", "copy 1").unwrap_err().0.contains("does not rise"));
        let short = Curve { input: good.input.clone(), output: good.output[1..].to_vec() };
        assert!(check(&short, "c.txt", "copy 1").unwrap_err().0.contains("1801 inputs against 1800 outputs"));
        let follower = Curve { input: good.input.clone(), output: vec![0.0; good.input.len()] };
        assert!(check(&follower, "c.txt", "copy 1").unwrap_err().0.contains("does not invert"));
        assert!(butterfly(&good, &nan, "c.txt", "copy 2").unwrap_err().0.contains("copy 2, back curve"));
    }

    // ---- spread ---------------------------------------------------------------

    fn margins(count: usize) -> Vec<f64> {
        (0..count).map(|i| if i % 2 == 0 { 0.70 } else { 0.72 }).collect()
    }

    #[test]
    fn mean_sigma_and_the_least_draw() {
        let spread = spread(&margins(30), "d.txt").unwrap();
        assert!(near(spread.mean, 0.71, 1e-12));
        assert!(near(spread.sigma, 0.01 * (30.0f64 / 29.0).sqrt(), 1e-12));
        assert!(near(spread.sigmas(), 0.71 / spread.sigma, 1e-9));

        let mut first = margins(30);
        first[0] = 0.5;
        let mut last = margins(30);
        last[29] = 0.5;
        assert_eq!((spread_of(&first).least, spread_of(&first).least_draw), (0.5, 1));
        assert_eq!((spread_of(&last).least, spread_of(&last).least_draw), (0.5, 30));

        // two low draws in either order
        for (at, other) in [(4, 21), (21, 4)] {
            let mut values = margins(30);
            values[at] = 0.41;
            values[other] = 0.42;
            assert_eq!((spread_of(&values).least, spread_of(&values).least_draw), (0.41, at + 1));
        }
    }

    fn spread_of(values: &[f64]) -> Spread {
        spread(values, "d.txt").unwrap()
    }

    // 29 draws at 720 mV and one at 0 mV give a mean over sigma of 5.3, and
    // among 100 draws 9.9, which would pass the sigmas row.
    #[test]
    fn a_dead_draw_fails_first_or_last() {
        for count in [30, 100] {
            for index in [0, count - 1] {
                let mut values = vec![0.72; count];
                values[index] = 0.0;
                let message = spread(&values, "d.txt").unwrap_err().0;
                assert_eq!(message, format!("d.txt: rule draws: draw {} holds no state: its smaller lobe is 0.0 mV", index + 1));
            }
        }
        let mut below = margins(30);
        below[12] = -0.0031;
        assert!(spread(&below, "d.txt").unwrap_err().0.ends_with("draw 13 holds no state: its smaller lobe is -3.1 mV"));
        let mut just = margins(30);
        just[12] = 1e-6;
        assert_eq!(spread_of(&just).least_draw, 13);
    }

    #[test]
    fn too_few_equal_or_missing_draws_fail() {
        assert!(spread(&margins(MIN_DRAWS - 1), "d.txt").unwrap_err().0.contains("29 draws, fewer than 30"));
        assert!(spread(&margins(MIN_DRAWS), "d.txt").is_ok());
        assert!(spread(&[0.7; 30], "d.txt").unwrap_err().0.contains("mismatch did not act"));
        let mut nan = margins(30);
        nan[7] = f64::NAN;
        assert!(spread(&nan, "d.txt").unwrap_err().0.contains("draw 8 has no finite margin"));
    }

    // ---- decks ----------------------------------------------------------------

    const LATCH: Retention = Retention { cell: "LATCH_X", high: &["CB"], low: &["C"], outputs: &["Q"] };

    fn latch() -> storage::Cell {
        storage::read(Path::new("../../tests/cases/storage_latch.spice"), "LATCH_X").unwrap()
    }

    fn models() -> Models {
        Models { lines: ".include models.spice\n".into(), vdd: 1.8, label: "test".into() }
    }

    #[test]
    fn every_copy_hangs_on_one_sweep() {
        let bench = bench(&latch(), ["S1", "S2"], &LATCH, &models(), 2).unwrap();
        assert_eq!(bench.nodes, ["s1".to_string(), "s2".to_string()]);
        assert!(bench.netlist.contains("LATCH_X C CB Q VPWR VGND VPB VNB s1 s1__gate s2 s2__gate\n"));
        for copy in ["1", "2"] {
            let line = format!("x{copy} 0 vdd q_{copy} vdd 0 vdd 0 s1_{copy} sweep s2_{copy} sweep LATCH_X\n");
            assert!(bench.deck.contains(&line), "{}", bench.deck);
        }
        assert!(bench.deck.contains("vsweep sweep 0 pwl(0 0 1e-3 1.8)\n"));
        assert!(bench.deck.contains("wrdata curves.txt v(sweep) v(s1_1) v(s2_1) v(s1_2) v(s2_2)\n"));
        assert!(bench.deck.contains(".options method=gear gmin=1e-15\n"));
    }

    #[test]
    fn a_port_without_a_level_fails() {
        let open = Retention { cell: "LATCH_X", high: &["CB"], low: &[], outputs: &["Q"] };
        let message = bench(&latch(), ["S1", "S2"], &open, &models(), 1).err().unwrap().0;
        assert!(message.contains("rule bias: port C of LATCH_X has no level"), "{message}");
        let stray = Retention { cell: "LATCH_X", high: &["CB", "FENCE"], low: &["C"], outputs: &["Q"] };
        assert!(bench(&latch(), ["S1", "S2"], &stray, &models(), 1).err().unwrap().0.contains("LATCH_X has no port FENCE"));
        assert!(bench(&latch(), ["S1", "S2"], &LATCH, &models(), 0).err().unwrap().0.contains("no copy"));
    }

    // Every port of the schematics has a level or is an output.
    #[test]
    fn retention_covers_the_storage_cells() {
        for bias in RETENTION {
            let text = std::fs::read_to_string(format!("../../spice/{}.spice", bias.cell)).unwrap();
            let header = text.lines().find(|l| l.starts_with(".subckt")).unwrap();
            for port in header.split_whitespace().skip(2) {
                let known = [SUPPLIES_HIGH, SUPPLIES_LOW, bias.high, bias.low, bias.outputs].iter().any(|list| list.contains(&port));
                assert!(known, "{} {port}", bias.cell);
            }
        }
        assert_eq!(retention("RDFF_1").unwrap().low, ["CLK"]);
        assert!(retention("INV_4").unwrap_err().0.contains("INV_4 has no retention bias"));
    }

    fn temporary(name: &str, text: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("escrow_butterfly_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn a_header_gives_its_last_supply() {
        let path = temporary("header.spice", "* tt sample 1\n.option seed=1\n.temp 25\n.param vdd=1.8\n.param vdd = 1.6 other=2\n");
        let models = header_models(&path).unwrap();
        assert_eq!(models.vdd, 1.6);
        assert!(models.lines.starts_with(".include /"));

        let none = temporary("none.spice", "* tt\n.temp 25\n");
        assert!(header_models(&none).unwrap_err().0.ends_with("rule header: no .param vdd"));
        let garbled = temporary("garbled.spice", "* tt\n.param vdd=high\n");
        assert!(header_models(&garbled).unwrap_err().0.contains("garbled.spice:2: rule header: vdd = high"));
        assert!(header_models(Path::new("no/such.spice")).unwrap_err().0.starts_with("no/such.spice: rule file"));
    }

    // ---- runs -----------------------------------------------------------------

    // A table as wrdata writes it, for copies whose curves are given.
    fn table(copies: &[(f64, f64)]) -> String {
        let mut text = String::from(" time v(sweep)");
        for copy in 1..=copies.len() {
            write!(text, " v(s1_{copy}) v(s2_{copy})").ok();
        }
        text.push('\n');
        for step in 0..=360 {
            let input = step as f64 * 0.005;
            write!(text, " {:e} {input:e}", step as f64 * 1e-6).ok();
            for (forward, back) in copies {
                write!(text, " {:e} {:e}", inverter(*back, back + 0.001, input), inverter(*forward, forward + 0.001, input)).ok();
            }
            text.push('\n');
        }
        text
    }

    fn run_folder(name: &str) -> PathBuf {
        std::env::temp_dir().join(format!("escrow_butterfly_run_{name}_{}", std::process::id()))
    }

    #[test]
    fn each_copy_reads_its_own_columns() {
        let bench = bench(&latch(), ["S1", "S2"], &LATCH, &models(), 2).unwrap();
        let text = table(&[(0.7, 0.9), (0.9, 0.7)]);
        let written = |folder: &Path, _: &str| {
            std::fs::write(folder.join(CURVES), &text).unwrap();
            Ok(String::new())
        };
        let pairs = simulate(&bench, &run_folder("good"), written).unwrap();
        assert!(near(pairs[0].low, 0.7, 3e-3) && near(pairs[0].high, 0.9, 3e-3), "{pairs:?}");
        assert!(near(pairs[1].low, 0.9, 3e-3) && near(pairs[1].high, 0.7, 3e-3), "{pairs:?}");
    }

    #[test]
    fn a_failed_or_garbled_run_fails() {
        let bench = bench(&latch(), ["S1", "S2"], &LATCH, &models(), 2).unwrap();
        let failed = |_: &Path, _: &str| -> Result<String> { Err(Error("ngspice failed in run, see deck.out".into())) };
        assert_eq!(simulate(&bench, &run_folder("failed"), failed).unwrap_err().0, "ngspice failed in run, see deck.out");

        let silent = |_: &Path, _: &str| Ok(String::new());
        assert!(simulate(&bench, &run_folder("silent"), silent).unwrap_err().0.contains("ngspice wrote no curves"));

        let garbled = |text: String| {
            move |folder: &Path, _: &str| {
                std::fs::write(folder.join(CURVES), &text).unwrap();
                Ok(String::new())
            }
        };
        let good = table(&[(0.7, 0.9), (0.9, 0.7)]);
        let nan = good.replacen(" 1.8e0 ", " nan ", 1);
        assert!(simulate(&bench, &run_folder("nan"), garbled(nan)).unwrap_err().0.contains("'nan' is not a finite number"));
        let one = table(&[(0.7, 0.9)]);
        assert!(simulate(&bench, &run_folder("one"), garbled(one)).unwrap_err().0.contains("no column v(s1_2)"));
        let cut: String = good.lines().take(12).map(|l| format!("{l}\n")).collect();
        assert!(simulate(&bench, &run_folder("cut"), garbled(cut)).unwrap_err().0.contains("11 points, fewer than 21"));
        let short = good.replacen(" 1.8e0\n", "\n", 1);
        assert!(simulate(&bench, &run_folder("short"), garbled(short)).unwrap_err().0.contains("values under 6 names"));
    }

    #[test]
    fn fewer_draws_than_the_least_fail_first() {
        let study = Study {
            cell: "ISOLAT_2".into(),
            nodes: ["N1".into(), "N2".into()],
            netlist: PathBuf::from("no/such.spice"),
            source: Source::Header(PathBuf::from("no/header.spice")),
            draws: MIN_DRAWS - 1,
            out: run_folder("study"),
        };
        assert!(run(&study).unwrap_err().0.contains("29 draws, fewer than 30"));
    }
}
