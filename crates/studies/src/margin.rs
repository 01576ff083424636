// -----------------------------------------------------------------------------
// margin.rs : retention margin by offsets on the storage gates
// -----------------------------------------------------------------------------

use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::time::Instant;

use characterize::deck::GMIN;
use characterize::figures::figure;
use characterize::session::Session;

use crate::storage::{self, GATE_SUFFIX};
use crate::{refuse, refusal, Error, Result};

// ---- search plan ----------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Plan {
    pub lowest_mv: f64,
    pub highest_mv: f64,
    pub resolution_mv: f64,
    pub steps: usize,
    pub check_mv: f64,
}

// 1000 mV lies above half of every corner's supply, which is the margin of
// a symmetric pair of ideal inverters. Nine halvings of it reach 2 mV.
pub const PLAN: Plan = Plan { lowest_mv: 0.0, highest_mv: 1000.0, resolution_mv: 2.0, steps: 12, check_mv: 10.0 };

// ---- stored values --------------------------------------------------------------

// A stored value is named by the level of the first storage node.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Stored {
    High,
    Low,
}

pub const STORED: [Stored; 2] = [Stored::High, Stored::Low];

impl Stored {
    pub fn tag(self) -> &'static str {
        match self {
            Stored::High => "high",
            Stored::Low => "low",
        }
    }

    // Gain from the copy's offset magnitude to each node's gate source. The
    // high node's gates are lowered and the low node's gates raised.
    pub fn signs(self) -> [i32; 2] {
        match self {
            Stored::High => [-1, 1],
            Stored::Low => [1, -1],
        }
    }
}

fn label(nodes: &[String; 2], stored: Stored) -> String {
    format!("{}_{}", nodes[0].to_ascii_lowercase(), stored.tag())
}

// ---- bisection --------------------------------------------------------------------

// Where a run lost its stored value: the time in s, the offset that the
// sources applied then in mV, and VSSV in V.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Flip {
    pub time: f64,
    pub offset_mv: f64,
    pub vssv: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Found {
    pub offset_mv: f64,
    pub holds_mv: f64,
    pub steps: usize,
    pub flip: Flip,
}

// Both stored values are searched in lockstep, one probe of both copies a
// step. probe gives each copy's flip at its offset in mV, or None where the
// copy held.
pub fn search<F>(plan: &Plan, labels: &[String; 2], mut probe: F) -> Result<[Found; 2]>
where
    F: FnMut([f64; 2]) -> Result<[Option<Flip>; 2]>,
{
    let fail = |message: String| Err(Error(message));

    // ends of the bracket
    let at_lowest = probe([plan.lowest_mv; 2])?;
    for (label, flip) in labels.iter().zip(at_lowest) {
        if flip.is_some() {
            return fail(format!("{label} flips at {} mV, the lower end of the search", plan.lowest_mv));
        }
    }
    let at_highest = probe([plan.highest_mv; 2])?;
    for (label, flip) in labels.iter().zip(at_highest) {
        if flip.is_none() {
            return fail(format!("{label} never flips up to {} mV, the upper end of the search", plan.highest_mv));
        }
    }

    // halving
    let mut holds = [plan.lowest_mv; 2];
    let mut flips = [plan.highest_mv; 2];
    let wide = |holds: &[f64; 2], flips: &[f64; 2]| (0..2).any(|i| flips[i] - holds[i] > plan.resolution_mv);
    let mut steps = 0;
    while steps < plan.steps && wide(&holds, &flips) {
        let middle = [(holds[0] + flips[0]) / 2.0, (holds[1] + flips[1]) / 2.0];
        let flipped = probe(middle)?;
        steps += 1;
        for i in 0..2 {
            if flipped[i].is_some() {
                flips[i] = middle[i];
            } else {
                holds[i] = middle[i];
            }
        }
    }
    for i in 0..2 {
        if flips[i] - holds[i] > plan.resolution_mv {
            return fail(format!(
                "{}: after {steps} steps the bracket {:.3} to {:.3} mV is wider than {} mV",
                labels[i], holds[i], flips[i], plan.resolution_mv
            ));
        }
    }

    // flip and hold checks
    let at_found = probe(flips)?;
    let below = flips.map(|offset| (offset - plan.check_mv).max(plan.lowest_mv));
    let at_below = probe(below)?;
    let mut found = Vec::new();
    for i in 0..2 {
        let Some(flip) = at_found[i] else {
            return fail(format!("{}: the check run at the found {:.1} mV held", labels[i], flips[i]));
        };
        if at_below[i].is_some() {
            return fail(format!("{}: the check run at {:.1} mV, {} mV below the found offset, flipped", labels[i], below[i], plan.check_mv));
        }
        found.push(Found { offset_mv: flips[i], holds_mv: below[i], steps, flip });
    }
    Ok([found[0], found[1]])
}

// The smaller of the two margins, refusing a NaN.
pub fn least(values: [f64; 2]) -> Option<f64> {
    if values.iter().any(|v| v.is_nan()) {
        return None;
    }
    Some(values[0].min(values[1]))
}

// ---- one run's verdict ----------------------------------------------------------

// Times of a run in s. The sources stay at zero until offset_start and are
// at their full offset from offset_stop.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Times {
    pub hold: f64,
    pub offset_start: f64,
    pub offset_stop: f64,
    pub read: f64,
}

// A retention run ramps the offsets in once the cell holds, and runs to the
// reading time. An edge run has the offsets from the start and stops where
// the ramp would begin, so its flips come at the edge that closes the cell.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Mode {
    Retention,
    Edge,
}

impl Times {
    pub fn check(&self, file: &str) -> Result<()> {
        let order = [self.hold, self.offset_start, self.offset_stop, self.read];
        if order.iter().all(|t| t.is_finite()) && order.windows(2).all(|pair| pair[0] < pair[1]) {
            return Ok(());
        }
        refuse(
            file,
            0,
            "stimulus",
            format!(
                "hold_time {:e}, offset_start {:e}, offset_stop {:e} and read_time {:e} s must follow each other",
                self.hold, self.offset_start, self.offset_stop, self.read
            ),
        )
    }

    fn window(&self, mode: Mode) -> (f64, f64) {
        match mode {
            Mode::Retention => (self.hold, self.read),
            Mode::Edge => (self.hold, self.offset_start),
        }
    }
}

// One copy's waveforms against time: both storage nodes, the offset
// magnitude that its sources apply and VSSV, all in V.
#[derive(Debug, Clone, PartialEq)]
pub struct Trace {
    pub time: Vec<f64>,
    pub nodes: [Vec<f64>; 2],
    pub offset: Vec<f64>,
    pub vssv: Vec<f64>,
}

impl Trace {
    // Straight between points, as ngspice takes a waveform.
    fn at(&self, values: &[f64], time: f64) -> f64 {
        let index = self.time.partition_point(|&t| t < time);
        if index == 0 {
            return values[0];
        }
        if index == self.time.len() {
            return values[index - 1];
        }
        let (t0, t1) = (self.time[index - 1], self.time[index]);
        if t1 == t0 {
            return values[index];
        }
        values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)
    }

    // First time in the window at which a node stands on the wrong side of
    // half the supply, between points where it crosses.
    fn crossing(&self, node: usize, high: bool, half: f64, from: f64, to: f64) -> Option<f64> {
        let values = &self.nodes[node];
        let wrong = |v: f64| (v > half) != high;
        if wrong(self.at(values, from)) {
            return Some(from);
        }
        let mut before = from;
        let inner = self.time.iter().copied().filter(|&t| t > from && t < to);
        for time in inner.chain([to]) {
            let value = self.at(values, time);
            if wrong(value) {
                let start = self.at(values, before);
                return Some(before + (time - before) * (half - start) / (value - start));
            }
            before = time;
        }
        None
    }
}

// Allowance on the ends of a waveform against the window, in s.
const SLACK: f64 = 1e-12;

const TRACES: &str = "traces.txt";

fn columns(nodes: &[String; 2], stored: Stored) -> [String; 4] {
    [
        format!("v({})", net(&nodes[0], stored)),
        format!("v({})", net(&nodes[1], stored)),
        format!("v({})", offset_net(stored)),
        "v(vssv)".to_string(),
    ]
}

// The table that wrdata writes for one run, one trace a stored value.
pub fn traces(text: &str, file: &str, nodes: &[String; 2]) -> Result<[Trace; 2]> {
    let (names, rows) = crate::butterfly::read_table(text, file)?;
    if !names.first().is_some_and(|n| n.eq_ignore_ascii_case("time")) {
        return refuse(file, 1, "waveform", "the first column is not time");
    }
    if rows.len() < 2 {
        return refuse(file, 0, "waveform", format!("{} points, fewer than 2", rows.len()));
    }
    let time: Vec<f64> = rows.iter().map(|r| r[0]).collect();
    if let Some(index) = time.windows(2).position(|pair| pair[1] < pair[0]) {
        return refuse(file, index + 3, "waveform", format!("time falls from {:e} to {:e} s", time[index], time[index + 1]));
    }
    let column = |name: &str| -> Result<Vec<f64>> {
        let index = names
            .iter()
            .position(|n| n.eq_ignore_ascii_case(name))
            .ok_or_else(|| refusal(file, 1, "waveform", format!("no column {name}")))?;
        Ok(rows.iter().map(|r| r[index]).collect())
    };
    let trace = |stored: Stored| -> Result<Trace> {
        let [first, second, offset, vssv] = columns(nodes, stored);
        Ok(Trace { time: time.clone(), nodes: [column(&first)?, column(&second)?], offset: column(&offset)?, vssv: column(&vssv)? })
    };
    Ok([trace(Stored::High)?, trace(Stored::Low)?])
}

pub fn read_traces(path: &Path, nodes: &[String; 2]) -> Result<[Trace; 2]> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| refusal(&file, 0, "file", format!("ngspice wrote no waveforms: {e}")))?;
    traces(&text, &file, nodes)
}

// A flip is a crossing of half the supply by either node in the run's
// window, with the pair on the other side at its end. A crossing that the
// pair recovers from is neither, and voids the search. In a retention run a
// flip before the offsets start to ramp came with the sources at zero, so it
// is a capture failure and voids the search too.
pub fn verdict(trace: &Trace, stored: Stored, supply: f64, times: &Times, mode: Mode, label: &str) -> Result<Option<Flip>> {
    let half = supply / 2.0;
    let (from, to) = times.window(mode);
    let (Some(&first), Some(&last)) = (trace.time.first(), trace.time.last()) else {
        return Err(Error(format!("{label}: the waveform is empty")));
    };
    if first > from + SLACK || last < to - SLACK {
        return Err(Error(format!(
            "{label}: the waveform runs from {first:e} to {last:e} s and does not cover {from:e} to {to:e} s"
        )));
    }

    let levels = match stored {
        Stored::High => [true, false],
        Stored::Low => [false, true],
    };
    let crossings = [0, 1].map(|i| trace.crossing(i, levels[i], half, from, to));
    let crossing = crossings.iter().flatten().copied().reduce(f64::min);
    let end = [0, 1].map(|i| trace.at(&trace.nodes[i], to));
    let kept = (0..2).all(|i| (end[i] > half) == levels[i]);
    let lost = (0..2).all(|i| (end[i] > half) != levels[i]);

    match (crossing, kept, lost) {
        (None, true, _) => Ok(None),
        (Some(time), _, true) => {
            if mode == Mode::Retention && time < times.offset_start {
                return Err(Error(format!(
                    "{label} flipped at {:.4} us, before the offsets start to ramp at {:.4} us with the sources at zero: a capture failure, not a margin",
                    time * 1e6,
                    times.offset_start * 1e6
                )));
            }
            Ok(Some(Flip { time, offset_mv: trace.at(&trace.offset, time) * 1e3, vssv: trace.at(&trace.vssv, time) }))
        }
        _ => Err(Error(format!(
            "{label} neither held nor flipped: first crossing of half the supply ({half:.3} V) at {}, ends at {:.3} and {:.3} V",
            crossing.map_or("none".to_string(), |t| format!("{:.4} us", t * 1e6)),
            end[0],
            end[1]
        ))),
    }
}

// ---- deck -----------------------------------------------------------------------

fn net(node: &str, stored: Stored) -> String {
    format!("{node}_{}", stored.tag())
}

fn gate_net(node: &str, stored: Stored) -> String {
    format!("{node}{GATE_SUFFIX}_{}", stored.tag())
}

// The level that a probe sets, and the net that carries it times the ramp.
fn offset_source(stored: Stored) -> String {
    format!("voffset_{}", stored.tag())
}

fn offset_net(stored: Stored) -> String {
    format!("offset_{}", stored.tag())
}

fn words_before_parameters(line: &str) -> Vec<&str> {
    line.split_whitespace().take_while(|w| !w.contains('=')).collect()
}

// Names that a .param line sets, each the word before an '='.
fn parameter_names(line: &str) -> Vec<String> {
    let rest = line.split_once(char::is_whitespace).map_or("", |(_, rest)| rest);
    let pieces: Vec<&str> = rest.split('=').collect();
    pieces[..pieces.len().saturating_sub(1)]
        .iter()
        .filter_map(|piece| piece.split_whitespace().last())
        .map(|name| name.to_ascii_lowercase())
        .collect()
}

// Joins '+' continuation lines, keeping the number of each first line.
fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        match (trimmed.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.1.push(' ');
                last.1.push_str(rest);
            }
            _ => lines.push((index + 1, trimmed.to_string())),
        }
    }
    lines
}

// The stimulus is a deck without models, cells or .end. It instantiates the
// opened cell once for each stored value, with NODE_TAG and NODE__gate_TAG
// as the last four nets, forces the net vssv, sets .param offset_start and
// offset_stop, and gives .csparam hold_time and read_time.
pub fn check_stimulus(text: &str, file: &str, cell: &str, nodes: &[String; 2]) -> Result<()> {
    let first = text.lines().next().unwrap_or("");
    if !first.starts_with('*') {
        return refuse(file, 1, "stimulus", "the first line must be the deck's title, a comment");
    }

    let mut copies = [0; 2];
    let mut present = [false; 6];
    for (number, line) in logical_lines(text) {
        let words = words_before_parameters(&line);
        let Some(keyword) = words.first().map(|w| w.to_ascii_lowercase()) else { continue };
        match keyword.as_str() {
            ".include" | ".inc" | ".lib" | ".end" | ".control" | ".endc" | ".subckt" => {
                return refuse(file, number, "stimulus", format!("{keyword} is not allowed, because the search adds models, cells and controls"));
            }
            ".tran" => present[0] = true,
            ".csparam" => {
                let names = parameter_names(&line);
                present[1] |= names.iter().any(|n| n == "hold_time");
                present[2] |= names.iter().any(|n| n == "read_time");
            }
            ".param" => {
                let names = parameter_names(&line);
                present[3] |= names.iter().any(|n| n == "offset_start");
                present[4] |= names.iter().any(|n| n == "offset_stop");
            }
            _ => {}
        }
        if keyword.starts_with('v') && words.get(1).is_some_and(|w| w.eq_ignore_ascii_case("vssv")) {
            present[5] = true;
        }
        if !keyword.starts_with('x') || !words.last().is_some_and(|w| w.eq_ignore_ascii_case(cell)) {
            continue;
        }
        let tail: Vec<String> = words[words.len().saturating_sub(5)..words.len() - 1].iter().map(|w| w.to_ascii_lowercase()).collect();
        let index = STORED.iter().position(|&stored| {
            let expected = [net(&nodes[0], stored), gate_net(&nodes[0], stored), net(&nodes[1], stored), gate_net(&nodes[1], stored)];
            tail.iter().zip(&expected).all(|(got, want)| *got == want.to_ascii_lowercase()) && tail.len() == 4
        });
        match index {
            Some(index) => copies[index] += 1,
            None => {
                return refuse(
                    file,
                    number,
                    "stimulus",
                    format!(
                        "{} of {cell} must end with {} {} {} {} for one stored value (tag high or low)",
                        words[0],
                        net(&nodes[0], Stored::High),
                        gate_net(&nodes[0], Stored::High),
                        net(&nodes[1], Stored::High),
                        gate_net(&nodes[1], Stored::High)
                    ),
                )
            }
        }
    }
    for (stored, count) in STORED.iter().zip(copies) {
        if count != 1 {
            return refuse(file, 0, "stimulus", format!("{count} copies of {cell} store {} {}, and the search needs one", nodes[0], stored.tag()));
        }
    }
    let wanted = [".tran", ".csparam hold_time", ".csparam read_time", ".param offset_start", ".param offset_stop", "source on net vssv"];
    for (present, what) in present.iter().zip(wanted) {
        if !present {
            return refuse(file, 0, "stimulus", format!("no {what}"));
        }
    }
    Ok(())
}

// The stimulus with the sign-off header, the opened netlist and one offset
// source for each copy, which feeds the copy's gate sources with the signs
// that oppose its stored value. Each probe rewrites the source's waveform.
pub fn deck(stimulus: &str, header: &Path, netlist: &Path, nodes: &[String; 2]) -> String {
    let (title, body) = stimulus.split_once('\n').unwrap_or((stimulus, ""));
    let mut text = format!(
        "{title}\n.include {}\n.include {}\n.options gmin={GMIN:e}\n.csparam margin_supply = {{vdd}}\n{body}",
        header.display(),
        netlist.display()
    );
    if !text.ends_with('\n') {
        text.push('\n');
    }
    text.push_str("\n* ---- offsets on the storage gates ----\n");
    text.push_str(".csparam offset_start = {offset_start}\n.csparam offset_stop = {offset_stop}\n");
    for stored in STORED {
        let magnitude = offset_net(stored);
        writeln!(text, "{} {magnitude} 0 pwl(0 0 {{offset_start}} 0 {{offset_stop}} 0)", offset_source(stored)).ok();
        for (node, sign) in nodes.iter().zip(stored.signs()) {
            writeln!(
                text,
                "eoffset_{} {} {} {magnitude} 0 {sign}",
                net(node, stored),
                gate_net(node, stored),
                net(node, stored)
            )
            .ok();
        }
    }
    text.push_str(".end\n");
    text
}

// Settings of the session before its first run.
pub const SETUP: &str = "set wr_singlescale\nset wr_vecnames\nprint margin_supply hold_time offset_start offset_stop read_time";

// Commands for one transient at the given offsets, in mV, of both copies.
// An edge run holds the offset from the start, so the operating point is
// solved with it as before the ramp was added, and stops where the ramp
// would start, with a 1 ns step.
pub fn probe_commands(offsets_mv: [f64; 2], nodes: &[String; 2], mode: Mode, times: &Times) -> String {
    let mut text = String::new();
    for (stored, offset) in STORED.iter().zip(offsets_mv) {
        let level = offset * 1e-3;
        let points = match mode {
            Mode::Retention => format!("0 0 {:e} 0 {:e} {level:.6e}", times.offset_start, times.offset_stop),
            Mode::Edge => format!("0 {level:.6e} {:e} {level:.6e}", times.offset_start),
        };
        writeln!(text, "alter @{}[pwl] = [ {points} ]", offset_source(*stored)).ok();
    }
    match mode {
        Mode::Retention => text.push_str("run\n"),
        Mode::Edge => {
            writeln!(text, "tran 1e-9 {:e}", times.offset_start).ok();
        }
    }
    let mut vectors = vec!["v(vssv)".to_string()];
    for stored in STORED {
        vectors.push(format!("v({})", offset_net(stored)));
        vectors.extend(nodes.iter().map(|node| format!("v({})", net(node, stored))));
    }
    writeln!(text, "wrdata {TRACES} {}", vectors.join(" ")).ok();
    text
}

// ---- the search of one cell at one corner -----------------------------------------

pub struct Study {
    pub cell: String,
    pub nodes: [String; 2],
    pub netlist: PathBuf,
    pub header: PathBuf,
    pub stimulus: PathBuf,
    pub folder: PathBuf,
}

// found holds the retention search, edge the search with the offsets from
// the start. offset_mv is the retention margin.
#[derive(Debug, Clone, PartialEq)]
pub struct Margin {
    pub labels: [String; 2],
    pub found: [Found; 2],
    pub edge: [Found; 2],
    pub offset_mv: f64,
    pub edge_offset_mv: f64,
    pub runs: usize,
    pub seconds: f64,
}

// Paths that sign-off gives a command bench.
pub fn from_signoff(cell: &str, nodes: [&str; 2], stimulus: &Path) -> Result<Study> {
    let variable = |name: &str| {
        std::env::var(name)
            .map(PathBuf::from)
            .map_err(|_| Error(format!("{name} is not set, and escrow margin runs as a sign-off command bench")))
    };
    Ok(Study {
        cell: cell.to_string(),
        nodes: nodes.map(String::from),
        netlist: variable("SIGNOFF_NETLIST")?,
        header: variable("SIGNOFF_HEADER")?,
        stimulus: stimulus.to_path_buf(),
        folder: variable("SIGNOFF_DIR")?.join("margin"),
    })
}

// The opened netlist and the deck that includes it as opened.spice.
#[derive(Debug, Clone, PartialEq)]
pub struct Prepared {
    pub nodes: [String; 2],
    pub opened: String,
    pub deck: String,
}

pub fn prepare(study: &Study) -> Result<Prepared> {
    let cell = storage::read(&study.netlist, &study.cell)?;
    for node in &study.nodes {
        let on = |net: &String| net.eq_ignore_ascii_case(node);
        let present = cell.devices.iter().any(|d| on(&d.drain) || on(&d.gate) || on(&d.source));
        if present && !cell.devices.iter().any(|d| on(&d.gate)) {
            return refuse(&cell.file, 0, "storage", format!("{}: storage node {node} gates no device", cell.name));
        }
    }
    let (opened, nodes) = cell.open_loop([&study.nodes[0], &study.nodes[1]])?;
    let file = study.stimulus.display().to_string();
    let stimulus = std::fs::read_to_string(&study.stimulus).map_err(named(&study.stimulus))?;
    check_stimulus(&stimulus, &file, &study.cell, &nodes)?;
    let header = std::fs::canonicalize(&study.header).map_err(named(&study.header))?;
    let deck = deck(&stimulus, &header, Path::new(OPENED), &nodes);
    Ok(Prepared { nodes, opened, deck })
}

const OPENED: &str = "opened.spice";

fn named(path: &Path) -> impl Fn(std::io::Error) -> Error + '_ {
    move |e| refusal(&path.display().to_string(), 0, "file", e.to_string())
}

// One transient of both copies, judged from the waveforms it wrote.
struct Bench<'a> {
    session: Session,
    folder: &'a Path,
    nodes: &'a [String; 2],
    labels: [String; 2],
    supply: f64,
    times: Times,
    runs: usize,
}

impl Bench<'_> {
    fn probe(&mut self, mode: Mode, offsets: [f64; 2]) -> Result<[Option<Flip>; 2]> {
        self.runs += 1;
        let path = self.folder.join(TRACES);
        if path.exists() {
            std::fs::remove_file(&path).map_err(named(&path))?;
        }
        self.session.run(&probe_commands(offsets, self.nodes, mode, &self.times))?;
        let traces = read_traces(&path, self.nodes)?;
        let mut flips = [None; 2];
        for (i, stored) in STORED.iter().enumerate() {
            let label = format!("{}{} at {:.3} mV", self.labels[i], if mode == Mode::Edge { " (edge)" } else { "" }, offsets[i]);
            flips[i] = verdict(&traces[i], *stored, self.supply, &self.times, mode, &label)?;
        }
        Ok(flips)
    }
}

pub fn run(study: &Study, plan: &Plan) -> Result<Margin> {
    let started = Instant::now();
    let prepared = prepare(study)?;
    let nodes = &prepared.nodes;

    let folder = &study.folder;
    std::fs::create_dir_all(folder).map_err(named(folder))?;
    let opened = folder.join(OPENED);
    std::fs::write(&opened, &prepared.opened).map_err(named(&opened))?;
    let mut session = Session::start(folder, &prepared.deck)?;
    let printed = session.run(SETUP)?;
    let supply = figure(&printed, "margin_supply")?;
    if !(supply > 0.0) {
        return Err(Error(format!("{}: the supply reads {supply} V", study.stimulus.display())));
    }
    let times = Times {
        hold: figure(&printed, "hold_time")?,
        offset_start: figure(&printed, "offset_start")?,
        offset_stop: figure(&printed, "offset_stop")?,
        read: figure(&printed, "read_time")?,
    };
    times.check(&study.stimulus.display().to_string())?;

    let labels = STORED.map(|stored| label(nodes, stored));
    let mut bench = Bench { session, folder, nodes, labels: labels.clone(), supply, times, runs: 0 };
    let found = search(plan, &labels, |offsets| bench.probe(Mode::Retention, offsets))?;
    let edge = search(plan, &labels, |offsets| bench.probe(Mode::Edge, offsets))?;
    let runs = bench.runs;
    bench.session.finish()?;

    let offset_mv = least([found[0].offset_mv, found[1].offset_mv]).ok_or_else(|| Error("a margin is not a number".into()))?;
    let edge_offset_mv = least([edge[0].offset_mv, edge[1].offset_mv]).ok_or_else(|| Error("an edge margin is not a number".into()))?;
    Ok(Margin { labels, found, edge, offset_mv, edge_offset_mv, runs, seconds: started.elapsed().as_secs_f64() })
}

// Lines for sign-off: each stored value with its check runs, the flip of the
// check at the found offset, and its edge search, then both margins. The
// margin rows take offset_mv.
pub fn figures(margin: &Margin) -> String {
    let mut text = String::new();
    for ((label, found), edge) in margin.labels.iter().zip(&margin.found).zip(&margin.edge) {
        writeln!(text, "offset_{label}_mv = {:.1}", found.offset_mv).ok();
        writeln!(text, "flip_check_{label}_mv = {:.1}", found.offset_mv).ok();
        writeln!(text, "hold_check_{label}_mv = {:.1}", found.holds_mv).ok();
        writeln!(text, "flip_time_{label}_us = {:.4}", found.flip.time * 1e6).ok();
        writeln!(text, "flip_offset_{label}_mv = {:.1}", found.flip.offset_mv + 0.0).ok();
        writeln!(text, "flip_vssv_{label}_mv = {:.1}", found.flip.vssv * 1e3 + 0.0).ok();
        writeln!(text, "edge_offset_{label}_mv = {:.1}", edge.offset_mv).ok();
        writeln!(text, "edge_flip_time_{label}_us = {:.4}", edge.flip.time * 1e6).ok();
    }
    writeln!(text, "offset_mv = {:.1}", margin.offset_mv).ok();
    writeln!(text, "edge_offset_mv = {:.1}", margin.edge_offset_mv).ok();
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const CASES: &str = "../../tests/cases";

    fn labels() -> [String; 2] {
        ["s1_high".to_string(), "s1_low".to_string()]
    }

    fn nodes() -> [String; 2] {
        ["s1".to_string(), "s2".to_string()]
    }

    // A flip that records the offset it came at.
    fn flip_at(offset_mv: f64) -> Flip {
        Flip { time: 1e-6, offset_mv, vssv: 0.0 }
    }

    fn flips_of(offsets: [f64; 2], limits: [f64; 2]) -> [Option<Flip>; 2] {
        [0, 1].map(|i| (offsets[i] >= limits[i]).then(|| flip_at(offsets[i])))
    }

    // A cell that flips at or above its limit, one limit a stored value,
    // counting the probes.
    fn limited(plan: &Plan, limits: [f64; 2]) -> (Result<[Found; 2]>, usize) {
        let mut probes = 0;
        let outcome = search(plan, &labels(), |offsets| {
            probes += 1;
            Ok(flips_of(offsets, limits))
        });
        (outcome, probes)
    }

    // ---- bisection ----

    #[test]
    fn the_bisection_converges_from_both_sides_of_the_limit() {
        for limit in [0.4, 3.7, 437.3, 500.0, 996.1, 999.9] {
            let (found, probes) = limited(&PLAN, [limit, 1000.0 - limit]);
            let found = found.unwrap();
            for (found, limit) in found.iter().zip([limit, 1000.0 - limit]) {
                assert!(found.offset_mv >= limit && found.offset_mv - limit <= PLAN.resolution_mv, "{limit}: {found:?}");
                assert_eq!(found.steps, 9);
                assert!(found.holds_mv < limit, "{limit}: {found:?}");
                assert_eq!(found.flip, flip_at(found.offset_mv));
            }
            assert_eq!(probes, 2 + 9 + 2);
        }
    }

    #[test]
    fn the_bisection_stops_at_its_step_count() {
        let exact = Plan { steps: 9, ..PLAN };
        assert_eq!(limited(&exact, [437.3, 437.3]).0.unwrap()[0].steps, 9);

        let short = Plan { steps: 8, ..PLAN };
        let (outcome, probes) = limited(&short, [437.3, 437.3]);
        let message = outcome.unwrap_err().0;
        assert!(message.contains("after 8 steps the bracket") && message.contains("wider than 2 mV"), "{message}");
        assert_eq!(probes, 2 + 8);

        let fine = Plan { resolution_mv: 0.001, ..PLAN };
        let (outcome, probes) = limited(&fine, [437.3, 437.3]);
        assert!(outcome.unwrap_err().0.contains("after 12 steps"));
        assert_eq!(probes, 2 + 12);
    }

    #[test]
    fn the_smaller_margin_is_reported_in_either_order() {
        for limits in [[301.0, 612.0], [612.0, 301.0]] {
            let found = limited(&PLAN, limits).0.unwrap();
            let margin = least([found[0].offset_mv, found[1].offset_mv]).unwrap();
            assert!(margin >= 301.0 && margin <= 303.0, "{limits:?}: {margin}");
        }
        assert_eq!(least([2.0, 3.0]), Some(2.0));
        assert_eq!(least([3.0, 2.0]), Some(2.0));
        assert_eq!(least([2.0, f64::NAN]), None);
    }

    #[test]
    fn a_flip_at_zero_or_none_at_the_top_fails() {
        let message = limited(&PLAN, [0.0, 500.0]).0.unwrap_err().0;
        assert_eq!(message, "s1_high flips at 0 mV, the lower end of the search");
        let message = limited(&PLAN, [500.0, 1000.1]).0.unwrap_err().0;
        assert_eq!(message, "s1_low never flips up to 1000 mV, the upper end of the search");
        assert!(limited(&PLAN, [500.0, 1000.0]).0.is_ok());
    }

    #[test]
    fn a_failed_run_fails_the_search() {
        let mut probes = 0;
        let outcome = search(&PLAN, &labels(), |offsets| {
            probes += 1;
            match probes {
                4 => Err(Error("ngspice in x: Timestep too small".into())),
                _ => Ok(flips_of(offsets, [300.0; 2])),
            }
        });
        assert_eq!(outcome.unwrap_err().0, "ngspice in x: Timestep too small");
    }

    #[test]
    fn check_runs_that_disagree_fail() {
        // flips only in the probes of the bisection, so the check at the
        // found offset holds
        let mut probes = 0;
        let outcome = search(&PLAN, &labels(), |offsets| {
            probes += 1;
            Ok(match probes {
                12 => [None, None],
                _ => flips_of(offsets, [300.0; 2]),
            })
        });
        assert!(outcome.unwrap_err().0.contains("s1_high: the check run at the found 300.8 mV held"));

        let mut probes = 0;
        let outcome = search(&PLAN, &labels(), |offsets| {
            probes += 1;
            Ok(match probes {
                13 => [None, Some(flip_at(offsets[1]))],
                _ => flips_of(offsets, [300.0; 2]),
            })
        });
        assert!(outcome.unwrap_err().0.contains("s1_low: the check run at 290.8 mV, 10 mV below the found offset, flipped"));
    }

    #[test]
    fn figures_give_both_margins_and_each_flip() {
        let found = |offset_mv: f64, flip: Flip| Found { offset_mv, holds_mv: offset_mv - 10.0, steps: 9, flip };
        let margin = Margin {
            labels: labels(),
            found: [
                found(740.2, Flip { time: 1.10213e-6, offset_mv: 740.2, vssv: 3.8e-4 }),
                found(732.4, Flip { time: 1.0947e-6, offset_mv: 728.61, vssv: -0.0 }),
            ],
            edge: [found(736.3, Flip { time: 1.05e-8, offset_mv: 736.3, vssv: 0.0 }), found(732.4, flip_at(732.4))],
            offset_mv: 732.4,
            edge_offset_mv: 732.4,
            runs: 52,
            seconds: 1.0,
        };
        let text = figures(&margin);
        for line in [
            "offset_s1_high_mv = 740.2\n",
            "hold_check_s1_high_mv = 730.2\n",
            "flip_time_s1_high_us = 1.1021\n",
            "flip_vssv_s1_high_mv = 0.4\n",
            "edge_offset_s1_high_mv = 736.3\n",
            "edge_flip_time_s1_high_us = 0.0105\n",
            "flip_offset_s1_low_mv = 728.6\n",
            "flip_vssv_s1_low_mv = 0.0\n",
        ] {
            assert!(text.contains(line), "{line}{text}");
        }
        assert!(text.ends_with("offset_mv = 732.4\nedge_offset_mv = 732.4\n"), "{text}");
    }

    // ---- verdict of one run ----

    // The times of the hand-written waveforms: the offsets ramp from 100 ns
    // to 1.1 us, then VSSV from 1.1 us to 11.1 us.
    const TIMES: Times = Times { hold: 5e-9, offset_start: 1e-7, offset_stop: 1.1e-6, read: 12.099e-6 };

    fn traces_of(case: &str) -> [Trace; 2] {
        let file = format!("{CASES}/{case}");
        traces(&std::fs::read_to_string(&file).unwrap(), &file, &nodes()).unwrap()
    }

    fn judged(trace: &Trace, stored: Stored, mode: Mode) -> Result<Option<Flip>> {
        verdict(trace, stored, 1.8, &TIMES, mode, "s1_x at 500.000 mV")
    }

    fn near(value: f64, expected: f64, tolerance: f64) -> bool {
        (value - expected).abs() <= tolerance
    }

    #[test]
    fn a_flip_during_the_offset_ramp_is_a_retention_flip() {
        let [high, low] = traces_of("margin_traces_offset_ramp.txt");
        let flip = judged(&high, Stored::High, Mode::Retention).unwrap().unwrap();
        assert!(near(flip.time, 0.9e-6, 1e-12), "{flip:?}");
        assert!(near(flip.offset_mv, 400.0, 1e-6) && flip.vssv == 0.0, "{flip:?}");
        assert_eq!(judged(&low, Stored::Low, Mode::Retention).unwrap(), None);
    }

    #[test]
    fn a_flip_during_the_vssv_ramp_is_a_retention_flip() {
        let [high, low] = traces_of("margin_traces_vssv_ramp.txt");
        assert_eq!(judged(&high, Stored::High, Mode::Retention).unwrap(), None);
        let flip = judged(&low, Stored::Low, Mode::Retention).unwrap().unwrap();
        assert!(near(flip.time, 6.1e-6, 1e-12), "{flip:?}");
        assert!(near(flip.offset_mv, 500.0, 1e-6) && near(flip.vssv, 0.9, 1e-9), "{flip:?}");
    }

    #[test]
    fn a_flip_before_the_offset_ramp_is_a_capture_failure() {
        let [high, low] = traces_of("margin_traces_capture.txt");
        let message = judged(&high, Stored::High, Mode::Retention).unwrap_err().0;
        assert_eq!(
            message,
            "s1_x at 500.000 mV flipped at 0.0500 us, before the offsets start to ramp at 0.1000 us with the sources at zero: a capture failure, not a margin"
        );
        assert_eq!(judged(&low, Stored::Low, Mode::Retention).unwrap(), None);

        // in an edge run the offsets are present from the start, so the same
        // waveform is an edge flip
        let flip = judged(&high, Stored::High, Mode::Edge).unwrap().unwrap();
        assert!(near(flip.time, 0.05e-6, 1e-12), "{flip:?}");
    }

    // The capture waveform moved so that its flip falls just before and just
    // after the start of the offset ramp.
    #[test]
    fn the_capture_window_ends_where_the_ramp_starts() {
        let [high, _] = traces_of("margin_traces_capture.txt");
        let shifted = |by: f64| Trace { time: high.time.iter().map(|t| if *t > 1e-8 { t + by } else { *t }).collect(), ..high.clone() };
        let early = shifted(TIMES.offset_start - 0.05e-6 - 1e-12);
        assert!(judged(&early, Stored::High, Mode::Retention).unwrap_err().0.contains("capture failure"));
        let late = judged(&shifted(TIMES.offset_start - 0.05e-6 + 1e-12), Stored::High, Mode::Retention).unwrap().unwrap();
        assert!(late.time > TIMES.offset_start && late.offset_mv == 0.0, "{late:?}");
    }

    #[test]
    fn a_crossing_that_recovers_or_a_split_end_fails() {
        let [high, _] = traces_of("margin_traces_offset_ramp.txt");
        let mut recovered = high.clone();
        let last = recovered.time.len() - 1;
        recovered.nodes[0][last] = 1.8;
        recovered.nodes[1][last] = 0.0;
        let message = judged(&recovered, Stored::High, Mode::Retention).unwrap_err().0;
        assert!(message.starts_with("s1_x at 500.000 mV neither held nor flipped: first crossing of half the supply (0.900 V) at 0.9000 us"), "{message}");
        let mut split = high.clone();
        split.nodes[1][last] = 0.0;
        assert!(judged(&split, Stored::High, Mode::Retention).unwrap_err().0.contains("neither held nor flipped"));
    }

    // Half the supply is 0.9 V, and a node exactly there counts as crossed.
    #[test]
    fn a_crossing_of_half_the_supply_is_a_flip() {
        let [high, _] = traces_of("margin_traces_offset_ramp.txt");
        let held = |dip: f64| {
            let mut trace = high.clone();
            for (i, value) in trace.nodes[0].iter_mut().enumerate() {
                *value = if i == 2 { dip } else { 1.8 };
            }
            trace.nodes[1] = vec![0.0; trace.time.len()];
            trace
        };
        assert_eq!(judged(&held(0.9001), Stored::High, Mode::Retention).unwrap(), None);
        assert!(judged(&held(0.9), Stored::High, Mode::Retention).unwrap_err().0.contains("neither held nor flipped"));
    }

    #[test]
    fn a_waveform_that_misses_the_window_fails() {
        let [high, _] = traces_of("margin_traces_offset_ramp.txt");
        let count = high.time.len() - 1;
        let cut = Trace {
            time: high.time[..count].to_vec(),
            nodes: [high.nodes[0][..count].to_vec(), high.nodes[1][..count].to_vec()],
            offset: high.offset[..count].to_vec(),
            vssv: high.vssv[..count].to_vec(),
        };
        assert!(judged(&cut, Stored::High, Mode::Retention).unwrap_err().0.contains("does not cover"));
        assert!(judged(&cut, Stored::High, Mode::Edge).is_ok());
        let empty = Trace { time: Vec::new(), nodes: [Vec::new(), Vec::new()], offset: Vec::new(), vssv: Vec::new() };
        assert!(judged(&empty, Stored::High, Mode::Edge).unwrap_err().0.ends_with("the waveform is empty"));
    }

    #[test]
    fn missing_or_garbled_waveforms_fail() {
        let text = std::fs::read_to_string(format!("{CASES}/margin_traces_offset_ramp.txt")).unwrap();
        let refused = |text: &str| traces(text, "t.txt", &nodes()).unwrap_err().0;
        assert!(refused("").contains("t.txt: rule table: empty"));
        assert!(refused(&text.replace("v(s2_low)", "v(s3_low)")).ends_with("rule waveform: no column v(s2_low)"));
        assert!(refused(&text.replace(" time ", " when ")).contains("the first column is not time"));
        assert!(refused(&text.replacen("1.60000000e+00", "nan", 1)).contains("'nan' is not a finite number"));
        assert!(refused(&text.replacen(" 1.55000000e+00\n", "\n", 1)).contains("7 values under 8 names"));
        assert!(refused(&text.replacen("8.90000000e-07", "9.20000000e-07", 1)).contains("t.txt:6: rule waveform: time falls"));
        let first: String = text.lines().take(2).map(|l| format!("{l}\n")).collect();
        assert!(refused(&first).contains("1 points, fewer than 2"));
        let missing = read_traces(Path::new("no/traces.txt"), &nodes()).unwrap_err().0;
        assert!(missing.starts_with("no/traces.txt: rule file: ngspice wrote no waveforms"), "{missing}");
    }

    #[test]
    fn stimulus_times_must_follow_each_other() {
        TIMES.check("m.sp").unwrap();
        let late = Times { offset_start: 1e-9, ..TIMES };
        assert!(late.check("m.sp").unwrap_err().0.starts_with("m.sp: rule stimulus: hold_time 5e-9, offset_start 1e-9"));
        assert!(Times { read: 1e-6, ..TIMES }.check("m.sp").is_err());
        assert!(Times { offset_stop: f64::NAN, ..TIMES }.check("m.sp").is_err());
    }

    // ---- netlist and deck ----

    fn study() -> Study {
        Study {
            cell: "LATCH_X".into(),
            nodes: ["S1".into(), "S2".into()],
            netlist: PathBuf::from(format!("{CASES}/storage_latch.spice")),
            header: PathBuf::from(format!("{CASES}/storage_latch.spice")),
            stimulus: PathBuf::from(format!("{CASES}/margin_latch.sp")),
            folder: std::env::temp_dir().join("escrow_margin_unused"),
        }
    }

    fn gate_of(text: &str, device: &str) -> String {
        let line = text.lines().find(|l| l.split_whitespace().next() == Some(device)).unwrap();
        line.split_whitespace().nth(2).unwrap().to_string()
    }

    #[test]
    fn sources_sit_on_exactly_the_loop_gates_with_opposing_signs() {
        let prepared = prepare(&study()).unwrap();
        assert_eq!(prepared.nodes, nodes());
        for (device, gate) in [("X1", "s1__gate"), ("X2", "s1__gate"), ("X4", "s2__gate"), ("X6", "s2__gate")] {
            assert_eq!(gate_of(&prepared.opened, device), gate);
        }
        for (device, gate) in [("X3", "CB"), ("X5", "C"), ("X7", "s2"), ("X8", "s2")] {
            assert_eq!(gate_of(&prepared.opened, device), gate);
        }

        // one source a copy; the high node's gates lowered, the low node's
        // raised
        let offsets = prepared.deck.split_once("* ---- offsets on the storage gates ----\n").unwrap().1;
        let sources: Vec<&str> = offsets.lines().collect();
        assert_eq!(
            sources,
            [
                ".csparam offset_start = {offset_start}",
                ".csparam offset_stop = {offset_stop}",
                "voffset_high offset_high 0 pwl(0 0 {offset_start} 0 {offset_stop} 0)",
                "eoffset_s1_high s1__gate_high s1_high offset_high 0 -1",
                "eoffset_s2_high s2__gate_high s2_high offset_high 0 1",
                "voffset_low offset_low 0 pwl(0 0 {offset_start} 0 {offset_stop} 0)",
                "eoffset_s1_low s1__gate_low s1_low offset_low 0 1",
                "eoffset_s2_low s2__gate_low s2_low offset_low 0 -1",
                ".end",
            ]
        );
        assert!(prepared.deck.starts_with("* margin LATCH_X : hand-written latch held against gate offsets\n.include /"));
        assert!(prepared.deck.contains("\n.include opened.spice\n.options gmin=1e-15\n"));
        assert!(prepared.deck.ends_with("\n.end\n"));

        let commands = probe_commands([300.0, 412.5], &prepared.nodes, Mode::Retention, &TIMES);
        assert_eq!(
            commands,
            "alter @voffset_high[pwl] = [ 0 0 1e-7 0 1.1e-6 3.000000e-1 ]\n\
             alter @voffset_low[pwl] = [ 0 0 1e-7 0 1.1e-6 4.125000e-1 ]\nrun\n\
             wrdata traces.txt v(vssv) v(offset_high) v(s1_high) v(s2_high) v(offset_low) v(s1_low) v(s2_low)\n"
        );
        let commands = probe_commands([300.0, 412.5], &prepared.nodes, Mode::Edge, &TIMES);
        assert!(commands.starts_with("alter @voffset_high[pwl] = [ 0 3.000000e-1 1e-7 3.000000e-1 ]\n"), "{commands}");
        assert!(commands.contains("\ntran 1e-9 1e-7\nwrdata "), "{commands}");
    }

    #[test]
    fn unknown_idle_or_missing_nodes_and_netlists_fail() {
        let with = |change: &dyn Fn(&mut Study)| {
            let mut study = study();
            change(&mut study);
            prepare(&study).unwrap_err().0
        };
        assert!(with(&|s| s.nodes[1] = "S9".into()).contains("rule storage: LATCH_X has no net S9"));
        assert!(with(&|s| s.nodes[1] = "sna".into()).ends_with("rule storage: LATCH_X: storage node sna gates no device"));
        assert!(with(&|s| s.nodes[1] = "C".into()).contains("storage node C is a port"));
        assert!(with(&|s| s.netlist = PathBuf::from("no/such.spice")).starts_with("no/such.spice: rule file: "));
        assert!(with(&|s| s.cell = "LATCH_Y".into()).contains("no .subckt LATCH_Y"));
        assert!(with(&|s| s.header = PathBuf::from("no/header.spice")).starts_with("no/header.spice: rule file: "));
        assert!(with(&|s| s.stimulus = PathBuf::from("no/stimulus.sp")).starts_with("no/stimulus.sp: rule file: "));
    }

    #[test]
    fn a_garbled_netlist_fails() {
        let text = std::fs::read_to_string(format!("{CASES}/storage_latch.spice")).unwrap();
        let folder = std::env::temp_dir().join(format!("escrow_margin_garbled_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("garbled.spice");
        std::fs::write(&path, text.replace("X4 sna s2 VGND VNB", "X4 sna s2 VGND")).unwrap();
        let study = Study { netlist: path, ..study() };
        assert!(prepare(&study).unwrap_err().0.contains("X4 has 3 terminals, not 4"));
    }

    // ---- stimulus ----

    fn stimulus() -> String {
        std::fs::read_to_string(format!("{CASES}/margin_latch.sp")).unwrap()
    }

    fn refused(text: &str) -> String {
        check_stimulus(text, "m.sp", "LATCH_X", &nodes()).unwrap_err().0
    }

    #[test]
    fn a_stimulus_is_checked_before_it_runs() {
        check_stimulus(&stimulus(), "m.sp", "LATCH_X", &nodes()).unwrap();
        assert!(refused(&stimulus().replacen("* margin", "margin", 1)).starts_with("m.sp:1: rule stimulus: the first line"));
        assert!(refused(&format!("{}.include cells.spice\n", stimulus())).contains("rule stimulus: .include is not allowed"));
        assert!(refused(&format!("{}.end\n", stimulus())).contains(".end is not allowed"));
        assert!(refused(&stimulus().replace(".tran 1n {tstop} 0 10n\n", "")).ends_with("rule stimulus: no .tran"));
        assert!(refused(&stimulus().replace(".csparam read_time", ".csparam stop_time")).ends_with("no .csparam read_time"));
        assert!(refused(&stimulus().replace(".param offset_start = 20n", ".param ramp_start = 20n")).ends_with("no .param offset_start"));
        assert!(refused(&stimulus().replace(".param offset_stop ", ".param ramp_stop ")).ends_with("no .param offset_stop"));
        assert!(refused(&stimulus().replace("vvssv   vssv", "vvssv   vssx")).ends_with("no source on net vssv"));
    }

    #[test]
    fn copies_must_carry_the_storage_nets_in_order() {
        let swapped = stimulus().replace("s1_low s1__gate_low s2_low s2__gate_low", "s2_low s2__gate_low s1_low s1__gate_low");
        let message = refused(&swapped);
        assert!(message.starts_with("m.sp:25: rule stimulus: xcopy_low of LATCH_X must end with s1_high"), "{message}");
        let missing = stimulus().replace("xcopy_low c cb", "* xcopy_low c cb");
        assert!(refused(&missing).contains("0 copies of LATCH_X store s1 low"));
        let twice = format!("{}xcopy_again c cb q2 vpwr 0 vpwr 0 s1_high s1__gate_high s2_high s2__gate_high LATCH_X\n", stimulus());
        assert!(refused(&twice).contains("2 copies of LATCH_X store s1 high"));
    }
}
