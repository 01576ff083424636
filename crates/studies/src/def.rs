// -----------------------------------------------------------------------------
// def.rs : routed DEF and the LEF it refers to
// -----------------------------------------------------------------------------

use std::collections::{HashMap, HashSet};
use std::path::{Path, PathBuf};

use library::template::SITE_NAME;

use crate::{refusal, refuse, Error, Result};

// Geometry is kept in half database units, so that the edges of a wire of
// odd width stay whole numbers.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    fn moved(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    // Shapes on one layer join when they overlap or share an edge of some
    // length. A shared corner alone does not join them.
    pub fn joins(&self, other: &Rect) -> bool {
        let width = self.x1.min(other.x1) - self.x0.max(other.x0);
        let height = self.y1.min(other.y1) - self.y0.max(other.y0);
        width >= 0 && height >= 0 && (width > 0 || height > 0)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: String,
    pub rect: Rect,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Component {
    pub name: String,
    pub cell: String,
    pub origin: Option<(i64, i64)>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub net: String,
    pub direction: String,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub enum Terminal {
    Pin(String),
    Cell(String, String),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    pub name: String,
    pub terminals: Vec<Terminal>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Wire {
    pub shape: Shape,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ViaUse {
    pub via: String,
    pub x: i64,
    pub y: i64,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SpecialNet {
    pub name: String,
    pub wires: Vec<Wire>,
    pub vias: Vec<ViaUse>,
    pub line: usize,
}

// Metal of one via, relative to its placed point.
#[derive(Debug, Clone, PartialEq)]
pub struct Via {
    pub shapes: Vec<Shape>,
}

#[derive(Debug, Clone, Default)]
pub struct Def {
    pub file: String,
    pub design: String,
    pub units: i64,
    pub vias: HashMap<String, Via>,
    pub components: Vec<Component>,
    pub pins: Vec<Pin>,
    pub nets: Vec<Net>,
    pub special: Vec<SpecialNet>,
}

// ---- tokens -------------------------------------------------------------------

#[derive(Debug, Clone)]
struct Token {
    text: String,
    line: usize,
}

fn tokenize(text: &str, file: &str) -> Result<Vec<Token>> {
    let mut tokens = Vec::new();
    let mut chars = text.chars().peekable();
    let mut line = 1;
    while let Some(&c) = chars.peek() {
        if c == '\n' {
            line += 1;
            chars.next();
            continue;
        }
        if c.is_whitespace() {
            chars.next();
            continue;
        }
        if c == '#' {
            while chars.peek().is_some_and(|&c| c != '\n') {
                chars.next();
            }
            continue;
        }

        let start = line;
        let mut word = String::new();
        if c == '"' {
            word.push(c);
            chars.next();
            let mut closed = false;
            while let Some(c) = chars.next() {
                if c == '\n' {
                    line += 1;
                }
                word.push(c);
                if c == '\\' {
                    if let Some(escaped) = chars.next() {
                        line += usize::from(escaped == '\n');
                        word.push(escaped);
                    }
                } else if c == '"' {
                    closed = true;
                    break;
                }
            }
            if !closed {
                return refuse(file, start, "syntax", "a quoted string is not closed");
            }
        } else {
            while chars.peek().is_some_and(|c| !c.is_whitespace()) {
                word.push(chars.next().unwrap_or_default());
            }
        }
        tokens.push(Token { text: word, line: start });
    }
    Ok(tokens)
}

// A decimal such as "-0.075" times a whole factor, when the product is whole.
pub fn scaled(text: &str, factor: i64) -> Option<i64> {
    let (sign, digits) = match text.strip_prefix('-') {
        Some(rest) => (-1, rest),
        None => (1, text.strip_prefix('+').unwrap_or(text)),
    };
    let (whole, fraction) = digits.split_once('.').unwrap_or((digits, ""));
    if whole.is_empty() && fraction.is_empty() {
        return None;
    }
    if !whole.chars().chain(fraction.chars()).all(|c| c.is_ascii_digit()) || fraction.len() > 12 {
        return None;
    }
    let scale = 10_i128.pow(fraction.len() as u32);
    let value: i128 = format!("{whole}{fraction}").parse().ok()?;
    let product = value.checked_mul(factor as i128)?;
    if product % scale != 0 {
        return None;
    }
    i64::try_from(sign * product / scale).ok()
}

// ---- cursor -------------------------------------------------------------------

struct Cursor<'a> {
    tokens: &'a [Token],
    at: usize,
    file: &'a str,
    // Line and message for running out of tokens: the end of the file, or
    // the semicolon of the statement being read.
    end_line: usize,
    end_rule: &'static str,
}

impl<'a> Cursor<'a> {
    fn new(tokens: &'a [Token], file: &'a str, end_line: usize) -> Self {
        Cursor { tokens, at: 0, file, end_line, end_rule: "truncated" }
    }

    fn statement(tokens: &'a [Token], file: &'a str, end_line: usize) -> Self {
        Cursor { tokens, at: 0, file, end_line, end_rule: "syntax" }
    }

    fn done(&self) -> bool {
        self.at >= self.tokens.len()
    }

    fn peek(&self) -> Option<&'a str> {
        self.tokens.get(self.at).map(|t| t.text.as_str())
    }

    fn peek_at(&self, ahead: usize) -> Option<&'a str> {
        self.tokens.get(self.at + ahead).map(|t| t.text.as_str())
    }

    fn line(&self) -> usize {
        self.tokens.get(self.at).map_or(self.end_line, |t| t.line)
    }

    fn fail<T>(&self, rule: &str, detail: impl AsRef<str>) -> Result<T> {
        refuse(self.file, self.line(), rule, detail)
    }

    fn next(&mut self, what: &str) -> Result<&'a Token> {
        match self.tokens.get(self.at) {
            Some(token) => {
                self.at += 1;
                Ok(token)
            }
            None if self.end_rule == "truncated" => {
                refuse(self.file, self.end_line, "truncated", format!("the file ends where {what} should follow"))
            }
            None => {
                refuse(self.file, self.end_line, "syntax", format!("the statement ends where {what} should follow"))
            }
        }
    }

    fn word(&mut self, what: &str) -> Result<&'a str> {
        Ok(self.next(what)?.text.as_str())
    }

    fn expect(&mut self, word: &str) -> Result<()> {
        let line = self.line();
        let found = self.word(word)?;
        if found != word {
            return refuse(self.file, line, "syntax", format!("expected {word}, found {found}"));
        }
        Ok(())
    }

    fn integer(&mut self, what: &str) -> Result<i64> {
        let line = self.line();
        let text = self.word(what)?;
        text.parse::<i64>()
            .map_err(|_| refusal(self.file, line, "syntax", format!("{what} '{text}' is not a whole number")))
    }

    fn point(&mut self) -> Result<(i64, i64)> {
        self.expect("(")?;
        let x = self.integer("x")?;
        let y = self.integer("y")?;
        self.expect(")")?;
        Ok((x, y))
    }

    fn orientation(&mut self) -> Result<()> {
        let line = self.line();
        let word = self.word("orientation")?;
        if !["N", "S", "E", "W", "FN", "FS", "FE", "FW"].contains(&word) {
            return refuse(self.file, line, "syntax", format!("unknown orientation {word}"));
        }
        Ok(())
    }

    // Values up to the next '+' or the end of the statement.
    fn rest_of_group(&mut self) {
        while self.peek().is_some_and(|t| t != "+") {
            self.at += 1;
        }
    }

    fn keyword(&mut self) -> Result<(&'a str, usize)> {
        self.expect("+")?;
        let line = self.line();
        Ok((self.word("a keyword after +")?, line))
    }
}

// ---- sections -----------------------------------------------------------------

// Statements of the header that the rules do not use, read to the semicolon.
const HEADS: [&str; 5] = ["DIEAREA", "ROW", "TRACKS", "GCELLGRID", "END"];

const READ: [&str; 5] = ["VIAS", "COMPONENTS", "PINS", "SPECIALNETS", "NETS"];

// Sections that hold nothing the block rules use. Their statements are read
// to the semicolon and counted.
const PASSED_OVER: [&str; 6] = ["PROPERTYDEFINITIONS", "NONDEFAULTRULES", "REGIONS", "BLOCKAGES", "FILLS", "GROUPS"];

pub fn read(path: &Path) -> Result<Def> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| refusal(&file, 0, "file", e.to_string()))?;
    parse(&text, &file)
}

pub fn parse(text: &str, file: &str) -> Result<Def> {
    let tokens = tokenize(text, file)?;
    let last_line = text.lines().count().max(1);
    let mut top = Cursor::new(&tokens, file, last_line);
    let mut def = Def { file: file.to_string(), ..Def::default() };
    let mut seen: HashSet<&str> = HashSet::new();
    let mut ended = false;

    while let Some(word) = top.peek() {
        let line = top.line();
        top.at += 1;
        match word {
            "VERSION" => {
                let version = top.word("the version")?;
                if version != "5.8" {
                    return refuse(file, line, "version", format!("DEF {version} is not read, only 5.8"));
                }
                top.expect(";")?;
            }
            "DIVIDERCHAR" | "BUSBITCHARS" => {
                top.word("a quoted character")?;
                top.expect(";")?;
            }
            "DESIGN" => {
                def.design = top.word("the design name")?.to_string();
                top.expect(";")?;
            }
            "UNITS" => {
                top.expect("DISTANCE")?;
                top.expect("MICRONS")?;
                def.units = top.integer("database units")?;
                top.expect(";")?;
                if def.units <= 0 {
                    return refuse(file, line, "units", format!("{} database units a micron", def.units));
                }
            }
            "DIEAREA" | "ROW" | "TRACKS" | "GCELLGRID" => loop {
                let at = top.line();
                let next = top.word(&format!("the ; of {word}"))?;
                if next == ";" {
                    break;
                }
                if HEADS.contains(&next) || READ.contains(&next) || PASSED_OVER.contains(&next) {
                    return refuse(file, at, "syntax", format!("the {word} statement on line {line} has no ;"));
                }
            },
            "END" => {
                top.expect("DESIGN")?;
                ended = true;
                break;
            }
            _ if READ.contains(&word) || PASSED_OVER.contains(&word) => {
                if !seen.insert(word) {
                    return refuse(file, line, "section", format!("{word} appears twice"));
                }
                if word == "PROPERTYDEFINITIONS" {
                    pass_definitions(&mut top)?;
                    continue;
                }
                let statements = section(&mut top, word, line)?;
                for statement in statements {
                    let end_line = statement.last().map_or(line, |t| t.line);
                    let mut cursor = Cursor::statement(statement, file, end_line);
                    match word {
                        "VIAS" => {
                            let (name, via) = via(&mut cursor)?;
                            if def.vias.insert(name.clone(), via).is_some() {
                                return refuse(file, statement[0].line, "vias", format!("via {name} is defined twice"));
                            }
                        }
                        "COMPONENTS" => def.components.push(component(&mut cursor)?),
                        "PINS" => def.pins.push(pin(&mut cursor)?),
                        "NETS" => def.nets.push(net(&mut cursor)?),
                        "SPECIALNETS" => def.special.push(special_net(&mut cursor)?),
                        _ => {}
                    }
                }
            }
            _ => return refuse(file, line, "section", format!("unknown statement or section {word}")),
        }
    }

    if !ended {
        return refuse(file, last_line, "truncated", "the file ends before END DESIGN");
    }
    if let Some(extra) = top.peek() {
        return top.fail("syntax", format!("'{extra}' follows END DESIGN"));
    }
    for (present, what) in [
        (!def.design.is_empty(), "DESIGN"),
        (def.units > 0, "UNITS"),
        (seen.contains("COMPONENTS"), "COMPONENTS"),
        (seen.contains("PINS"), "PINS"),
        (seen.contains("SPECIALNETS"), "SPECIALNETS"),
        (seen.contains("NETS"), "NETS"),
    ] {
        if !present {
            return refuse(file, 0, "section", format!("no {what}"));
        }
    }
    Ok(def)
}

// The statements of a counted section, each without its '-' and ';'.
fn section<'a>(top: &mut Cursor<'a>, name: &str, line: usize) -> Result<Vec<&'a [Token]>> {
    let declared = top.integer(&format!("the count of {name}"))?;
    top.expect(";")?;
    let mut statements = Vec::new();
    loop {
        let at = top.line();
        let token = top.word(&format!("END {name}"))?;
        match token {
            "END" => {
                top.expect(name)?;
                break;
            }
            "-" => {
                let begin = top.at;
                loop {
                    let inner = top.line();
                    match top.word(&format!("the ; of the statement on line {at}"))? {
                        ";" => break,
                        "-" | "END" => {
                            return refuse(top.file, inner, "syntax", format!("the statement on line {at} has no ;"))
                        }
                        _ => {}
                    }
                }
                statements.push(&top.tokens[begin..top.at - 1]);
            }
            other => return refuse(top.file, at, "syntax", format!("expected - or END {name}, found {other}")),
        }
    }
    if declared != statements.len() as i64 {
        return refuse(
            top.file,
            line,
            "count",
            format!("{name} declares {declared} statements and holds {}", statements.len()),
        );
    }
    Ok(statements)
}

fn pass_definitions(top: &mut Cursor) -> Result<()> {
    loop {
        if top.peek() == Some("END") {
            top.at += 1;
            return top.expect("PROPERTYDEFINITIONS");
        }
        while top.word("END PROPERTYDEFINITIONS")? != ";" {}
    }
}

// ---- vias ---------------------------------------------------------------------

#[derive(Default)]
struct Rule {
    cut: Option<(i64, i64)>,
    layers: Option<(String, String)>,
    spacing: Option<(i64, i64)>,
    enclosure: Option<[i64; 4]>,
    rowcol: (i64, i64),
    origin: (i64, i64),
    offset: [i64; 4],
}

fn via(c: &mut Cursor) -> Result<(String, Via)> {
    let name = c.word("the via name")?.to_string();
    let mut rule: Option<Rule> = None;
    let mut shapes = Vec::new();
    while !c.done() {
        let (key, line) = c.keyword()?;
        match key {
            "VIARULE" => {
                c.word("the rule name")?;
                rule = Some(Rule { rowcol: (1, 1), ..Rule::default() });
            }
            "RECT" => {
                let layer = c.word("the layer")?.to_string();
                let (x0, y0) = c.point()?;
                let (x1, y1) = c.point()?;
                let rect = Rect { x0: 2 * x0.min(x1), y0: 2 * y0.min(y1), x1: 2 * x0.max(x1), y1: 2 * y0.max(y1) };
                shapes.push(Shape { layer, rect });
            }
            _ => {
                let Some(rule) = rule.as_mut() else {
                    return refuse(c.file, line, "vias", format!("{key} of via {name} without a VIARULE"));
                };
                match key {
                    "CUTSIZE" => rule.cut = Some((c.integer("cut width")?, c.integer("cut height")?)),
                    "LAYERS" => {
                        let bottom = c.word("the bottom layer")?.to_string();
                        c.word("the cut layer")?;
                        rule.layers = Some((bottom, c.word("the top layer")?.to_string()));
                    }
                    "CUTSPACING" => rule.spacing = Some((c.integer("x spacing")?, c.integer("y spacing")?)),
                    "ENCLOSURE" => {
                        let mut values = [0; 4];
                        for value in &mut values {
                            *value = c.integer("an enclosure")?;
                        }
                        rule.enclosure = Some(values);
                    }
                    "ROWCOL" => rule.rowcol = (c.integer("rows")?, c.integer("columns")?),
                    "ORIGIN" => rule.origin = (c.integer("x origin")?, c.integer("y origin")?),
                    "OFFSET" => {
                        for value in &mut rule.offset {
                            *value = c.integer("an offset")?;
                        }
                    }
                    _ => return refuse(c.file, line, "vias", format!("{key} of via {name} is not read")),
                }
            }
        }
    }

    match rule {
        None if shapes.is_empty() => c.fail("vias", format!("via {name} has no shapes")),
        None => Ok((name, Via { shapes })),
        Some(_) if !shapes.is_empty() => c.fail("vias", format!("via {name} has both a VIARULE and RECT shapes")),
        Some(rule) => Ok((
            name.clone(),
            generated(&rule).ok_or_else(|| {
                refusal(
                    c.file,
                    c.line(),
                    "vias",
                    format!("via {name} lacks CUTSIZE, LAYERS, CUTSPACING or ENCLOSURE, or has no cut"),
                )
            })?,
        )),
    }
}

// The metal of a via made from a rule: the cut array, grown by each layer's
// enclosure and moved by the origin and that layer's offset.
fn generated(rule: &Rule) -> Option<Via> {
    let (cut_x, cut_y) = rule.cut?;
    let (space_x, space_y) = rule.spacing?;
    let (bottom, top) = rule.layers.clone()?;
    let enclosure = rule.enclosure?;
    let (rows, columns) = rule.rowcol;
    if rows < 1 || columns < 1 || cut_x <= 0 || cut_y <= 0 {
        return None;
    }
    let width = columns * cut_x + (columns - 1) * space_x;
    let height = rows * cut_y + (rows - 1) * space_y;
    let array = Rect { x0: -width, y0: -height, x1: width, y1: height };
    let metal = |index: usize| {
        let (grow_x, grow_y) = (2 * enclosure[2 * index], 2 * enclosure[2 * index + 1]);
        Rect { x0: array.x0 - grow_x, y0: array.y0 - grow_y, x1: array.x1 + grow_x, y1: array.y1 + grow_y }
            .moved(2 * (rule.origin.0 + rule.offset[2 * index]), 2 * (rule.origin.1 + rule.offset[2 * index + 1]))
    };
    Some(Via { shapes: vec![Shape { layer: bottom, rect: metal(0) }, Shape { layer: top, rect: metal(1) }] })
}

// ---- components and pins ------------------------------------------------------

fn component(c: &mut Cursor) -> Result<Component> {
    let line = c.line();
    let name = c.word("the component name")?.to_string();
    let cell = c.word("the cell name")?.to_string();
    let mut origin = None;
    while !c.done() {
        let (key, line) = c.keyword()?;
        match key {
            "PLACED" | "FIXED" | "COVER" => {
                origin = Some(c.point()?);
                c.orientation()?;
            }
            "UNPLACED" => {}
            "SOURCE" | "WEIGHT" | "REGION" | "EEQMASTER" => {
                c.word(key)?;
            }
            "HALO" => {
                if c.peek() == Some("SOFT") {
                    c.at += 1;
                }
                for _ in 0..4 {
                    c.integer("a halo")?;
                }
            }
            "PROPERTY" => c.rest_of_group(),
            _ => return refuse(c.file, line, "syntax", format!("component keyword {key} is not read")),
        }
    }
    Ok(Component { name, cell, origin, line })
}

fn pin(c: &mut Cursor) -> Result<Pin> {
    let line = c.line();
    let name = c.word("the pin name")?.to_string();
    let mut net = None;
    let mut direction = String::new();
    while !c.done() {
        let (key, line) = c.keyword()?;
        match key {
            "NET" => net = Some(c.word("the net name")?.to_string()),
            "DIRECTION" => {
                direction = c.word("the direction")?.to_string();
                if !["INPUT", "OUTPUT", "INOUT", "FEEDTHRU"].contains(&direction.as_str()) {
                    return refuse(c.file, line, "syntax", format!("unknown direction {direction}"));
                }
            }
            "SPECIAL" | "PORT" => {}
            "USE" => {
                c.word("the use")?;
            }
            "LAYER" | "POLYGON" => {
                c.word("the layer")?;
                c.rest_of_group();
            }
            "VIA" => {
                c.word("the via")?;
                c.rest_of_group();
            }
            "PLACED" | "FIXED" | "COVER" => {
                c.point()?;
                c.orientation()?;
            }
            _ => return refuse(c.file, line, "syntax", format!("pin keyword {key} is not read")),
        }
    }
    let net = net.ok_or_else(|| refusal(c.file, line, "syntax", format!("pin {name} has no NET")))?;
    Ok(Pin { name, net, direction, line })
}

// ---- nets -----------------------------------------------------------------------

fn connections(c: &mut Cursor, special: bool) -> Result<Vec<Terminal>> {
    let mut terminals = Vec::new();
    while c.peek() == Some("(") {
        c.at += 1;
        let line = c.line();
        let owner = c.word("a component")?.to_string();
        let pin = c.word("a pin")?.to_string();
        if c.peek() == Some("+") {
            c.at += 1;
            c.expect("SYNTHESIZED")?;
        }
        c.expect(")")?;
        match owner.as_str() {
            "PIN" => terminals.push(Terminal::Pin(pin)),
            "*" if special => {}
            "*" => return refuse(c.file, line, "syntax", "a wildcard component outside SPECIALNETS"),
            _ => terminals.push(Terminal::Cell(owner, pin)),
        }
    }
    Ok(terminals)
}

fn net(c: &mut Cursor) -> Result<Net> {
    let line = c.line();
    let name = c.word("the net name")?.to_string();
    if name == "MUSTJOIN" {
        return refuse(c.file, line, "syntax", "MUSTJOIN nets are not read");
    }
    let terminals = connections(c, false)?;
    while !c.done() {
        let (key, line) = c.keyword()?;
        match key {
            "USE" | "SOURCE" | "WEIGHT" | "NONDEFAULTRULE" | "ORIGINAL" | "PATTERN" | "ESTCAP" => {
                c.word(key)?;
            }
            "FIXEDBUMP" => {}
            "PROPERTY" => c.rest_of_group(),
            "ROUTED" | "FIXED" | "COVER" | "NOSHIELD" => wiring(c, None)?,
            _ => return refuse(c.file, line, "syntax", format!("net keyword {key} is not read")),
        }
    }
    Ok(Net { name, terminals, line })
}

const SHAPES: [&str; 12] = [
    "RING",
    "PADRING",
    "BLOCKRING",
    "STRIPE",
    "FOLLOWPIN",
    "IOWIRE",
    "COREWIRE",
    "BLOCKWIRE",
    "BLOCKAGEWIRE",
    "FILLWIRE",
    "FILLWIREOPC",
    "DRCFILL",
];

fn special_net(c: &mut Cursor) -> Result<SpecialNet> {
    let line = c.line();
    let name = c.word("the net name")?.to_string();
    connections(c, true)?;
    let mut net = SpecialNet { name, wires: Vec::new(), vias: Vec::new(), line };
    while !c.done() {
        let (key, line) = c.keyword()?;
        match key {
            "USE" | "SOURCE" | "WEIGHT" | "VOLTAGE" | "ORIGINAL" | "PATTERN" | "ESTCAP" => {
                c.word(key)?;
            }
            "FIXEDBUMP" => {}
            "PROPERTY" => c.rest_of_group(),
            "ROUTED" | "FIXED" | "COVER" => wiring(c, Some(&mut net))?,
            "RECT" => {
                let layer = c.word("the layer")?.to_string();
                let (x0, y0) = c.point()?;
                let (x1, y1) = c.point()?;
                let rect = Rect { x0: 2 * x0.min(x1), y0: 2 * y0.min(y1), x1: 2 * x0.max(x1), y1: 2 * y0.max(y1) };
                net.wires.push(Wire { shape: Shape { layer, rect }, line });
            }
            "VIA" => {
                let via = c.word("the via")?.to_string();
                if c.peek().is_some_and(|t| t != "(") {
                    let orientation = c.word("an orientation")?;
                    if orientation != "N" {
                        return refuse(c.file, line, "syntax", format!("via {via} turned {orientation} is not read"));
                    }
                }
                while c.peek() == Some("(") {
                    let (x, y) = c.point()?;
                    net.vias.push(ViaUse { via: via.clone(), x, y, line });
                }
            }
            _ => return refuse(c.file, line, "syntax", format!("special net keyword {key} is not read")),
        }
    }
    Ok(net)
}

// ---- wiring ---------------------------------------------------------------------

// Regular wiring is read for its syntax only. Special wiring keeps its shapes,
// and its wires have no extension past a point unless the point gives one.
fn wiring(c: &mut Cursor, mut special: Option<&mut SpecialNet>) -> Result<()> {
    loop {
        let line = c.line();
        let layer = c.word("a layer")?.to_string();
        let width = match special {
            Some(_) => {
                let width = c.integer("the wire width")?;
                if width < 0 {
                    return refuse(c.file, line, "syntax", format!("wire width {width}"));
                }
                width
            }
            None => 0,
        };

        loop {
            match (special.is_some(), c.peek(), c.peek_at(1)) {
                (true, Some("+"), Some("SHAPE")) => {
                    c.at += 2;
                    let at = c.line();
                    let shape = c.word("the shape")?;
                    if !SHAPES.contains(&shape) {
                        return refuse(c.file, at, "syntax", format!("unknown shape {shape}"));
                    }
                }
                (true, Some("+"), Some("MASK")) | (false, Some("STYLE"), _) | (false, Some("TAPERRULE"), _) => {
                    c.at += usize::from(special.is_some()) + 1;
                    c.word("a value")?;
                }
                (true, Some("+"), Some("STYLE")) => return c.fail("syntax", "STYLE wiring is not read"),
                (false, Some("TAPER"), _) => c.at += 1,
                _ => break,
            }
        }

        points(c, &layer, width, special.as_deref_mut())?;
        if c.peek() != Some("NEW") {
            return Ok(());
        }
        c.at += 1;
    }
}

fn routing_point(c: &mut Cursor, previous: Option<(i64, i64)>) -> Result<(i64, i64, Option<i64>)> {
    c.expect("(")?;
    let coordinate = |c: &mut Cursor, index: usize| -> Result<i64> {
        if c.peek() == Some("*") {
            c.at += 1;
            return match previous {
                Some(point) => Ok(if index == 0 { point.0 } else { point.1 }),
                None => c.fail("syntax", "'*' in the first point of a wire"),
            };
        }
        c.integer("a coordinate")
    };
    let x = coordinate(c, 0)?;
    let y = coordinate(c, 1)?;
    let extension = match c.peek() {
        Some(")") => None,
        _ => Some(c.integer("an extension")?),
    };
    c.expect(")")?;
    Ok((x, y, extension))
}

fn points(c: &mut Cursor, layer: &str, width: i64, mut special: Option<&mut SpecialNet>) -> Result<()> {
    let mut previous: Option<(i64, i64, i64)> = None;
    let mut after_via = false;
    loop {
        let line = c.line();
        match c.peek() {
            None | Some("NEW") | Some("+") => break,
            Some("(") => {
                let (x, y, extension) = routing_point(c, previous.map(|p| (p.0, p.1)))?;
                let extension = extension.unwrap_or(0);
                if let (Some(net), Some(start)) = (special.as_deref_mut(), previous) {
                    if after_via {
                        return refuse(c.file, line, "wiring", "a special wire that goes on past a via is not read");
                    }
                    let rect =
                        segment(start, (x, y, extension), width).map_err(|e| refusal(c.file, line, "wiring", e))?;
                    net.wires.push(Wire { shape: Shape { layer: layer.to_string(), rect }, line });
                }
                previous = Some((x, y, extension));
            }
            Some("MASK") => {
                c.at += 1;
                c.integer("a mask")?;
            }
            Some("RECT") if special.is_none() => {
                c.at += 1;
                c.expect("(")?;
                for _ in 0..4 {
                    c.integer("a rectangle offset")?;
                }
                c.expect(")")?;
            }
            Some("VIRTUAL") if special.is_none() => {
                c.at += 1;
                let (x, y, _) = routing_point(c, previous.map(|p| (p.0, p.1)))?;
                previous = Some((x, y, 0));
            }
            Some(via) => {
                if via == ")" || via == "*" || via.parse::<f64>().is_ok() {
                    return refuse(c.file, line, "syntax", format!("'{via}' in place of a point or via"));
                }
                c.at += 1;
                let Some((x, y, _)) = previous else {
                    return refuse(c.file, line, "wiring", format!("via {via} before any point"));
                };
                let (mut columns, mut rows, mut step) = (1, 1, (0, 0));
                if special.is_some() && c.peek() == Some("DO") {
                    c.at += 1;
                    columns = c.integer("a via count")?;
                    c.expect("BY")?;
                    rows = c.integer("a via count")?;
                    c.expect("STEP")?;
                    step = (c.integer("a via step")?, c.integer("a via step")?);
                    if columns < 1 || rows < 1 {
                        return refuse(c.file, line, "wiring", format!("via array of {columns} by {rows}"));
                    }
                }
                if let Some(net) = special.as_deref_mut() {
                    for column in 0..columns {
                        for row in 0..rows {
                            let (x, y) = (x + column * step.0, y + row * step.1);
                            net.vias.push(ViaUse { via: via.to_string(), x, y, line });
                        }
                    }
                }
                after_via = true;
            }
        }
    }
    if previous.is_none() {
        return c.fail("wiring", format!("a wire on {layer} with no point"));
    }
    Ok(())
}

fn segment(start: (i64, i64, i64), end: (i64, i64, i64), width: i64) -> std::result::Result<Rect, String> {
    if width == 0 {
        return Err("a special wire of width 0".into());
    }
    let (first, last) = if (start.0, start.1) <= (end.0, end.1) { (start, end) } else { (end, start) };
    if first.0 == last.0 && first.1 == last.1 {
        return Err(format!("a special wire of no length at ({} {})", first.0, first.1));
    }
    if first.1 == last.1 {
        Ok(Rect {
            x0: 2 * (first.0 - first.2),
            y0: 2 * first.1 - width,
            x1: 2 * (last.0 + last.2),
            y1: 2 * first.1 + width,
        })
    } else if first.0 == last.0 {
        Ok(Rect {
            x0: 2 * first.0 - width,
            y0: 2 * (first.1 - first.2),
            x1: 2 * first.0 + width,
            y1: 2 * (last.1 + last.2),
        })
    } else {
        Err(format!("a diagonal special wire from ({} {}) to ({} {})", first.0, first.1, last.0, last.1))
    }
}

// ---- cell and site LEF ----------------------------------------------------------

// Pin directions of every cell, and the site width in microns as written.
#[derive(Debug, Clone, Default)]
pub struct Views {
    pub cells: HashMap<String, HashMap<String, String>>,
    pub site_width: Option<String>,
    pub files: Vec<String>,
}

fn lef_error(file: &str, error: lef21::LefError) -> Error {
    match error {
        lef21::LefError::Parse { tp, token, line_num, .. } => {
            refusal(file, line_num, "lef", format!("{tp:?} at '{token}'"))
        }
        lef21::LefError::Lex { line, next_char, .. } => {
            refusal(file, line, "lef", format!("cannot read {next_char:?}"))
        }
        other => refusal(file, 0, "lef", format!("{other:?}")),
    }
}

impl Views {
    pub fn read(paths: &[PathBuf]) -> Result<Views> {
        let mut views = Views::default();
        for path in paths {
            let file = path.display().to_string();
            if !path.is_file() {
                return refuse(&file, 0, "file", "no such file");
            }
            let library = lef21::LefLibrary::open(path).map_err(|e| lef_error(&file, e))?;
            for site in &library.sites {
                if site.name == SITE_NAME {
                    views.site_width = Some(site.size.0.to_string());
                }
            }
            for cell in &library.macros {
                let mut pins = HashMap::new();
                for pin in &cell.pins {
                    let Some(direction) = &pin.direction else {
                        return refuse(&file, 0, "lef", format!("pin {} of {} has no DIRECTION", pin.name, cell.name));
                    };
                    pins.insert(pin.name.clone(), direction.to_string());
                }
                if views.cells.insert(cell.name.clone(), pins).is_some() {
                    return refuse(&file, 0, "lef", format!("{} is defined twice", cell.name));
                }
            }
            views.files.push(file);
        }
        Ok(views)
    }

    pub fn read_folder(folder: &Path) -> Result<Views> {
        let name = folder.display().to_string();
        let entries = std::fs::read_dir(folder).map_err(|e| refusal(&name, 0, "file", e.to_string()))?;
        let mut paths = Vec::new();
        for entry in entries {
            let path = entry.map_err(|e| refusal(&name, 0, "file", e.to_string()))?.path();
            if path.extension().is_some_and(|e| e == "lef") {
                paths.push(path);
            }
        }
        if paths.is_empty() {
            return refuse(&name, 0, "lef", "no LEF files");
        }
        paths.sort();
        Views::read(&paths)
    }

    pub fn site_units(&self, units: i64) -> Result<i64> {
        let files = self.files.join(", ");
        let Some(width) = &self.site_width else {
            return refuse(&files, 0, "lef", format!("no SITE {SITE_NAME}"));
        };
        match scaled(width, units) {
            Some(site) if site > 0 => Ok(site),
            _ => refuse(
                &files,
                0,
                "lef",
                format!("{SITE_NAME} is {width} um wide, not a whole number of {units} units a micron"),
            ),
        }
    }
}

// ---- technology LEF vias ------------------------------------------------------

// The fixed vias of a technology LEF, in half units at the DEF's scale. The
// rest of the file is passed over block by block.
pub fn tech_vias(path: &Path, units: i64) -> Result<HashMap<String, Via>> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| refusal(&file, 0, "file", e.to_string()))?;
    let tokens = tokenize(&text, &file)?;
    let mut c = Cursor::new(&tokens, &file, text.lines().count().max(1));
    let mut vias = HashMap::new();
    loop {
        let line = c.line();
        let word = c.word("END LIBRARY")?;
        match word {
            "VERSION"
            | "BUSBITCHARS"
            | "DIVIDERCHAR"
            | "MANUFACTURINGGRID"
            | "CLEARANCEMEASURE"
            | "USEMINSPACING"
            | "NOWIREEXTENSIONATPIN"
            | "NAMESCASESENSITIVE"
            | "FIXEDMASK" => while c.word("a ;")? != ";" {},
            "UNITS" | "PROPERTYDEFINITIONS" | "SPACING" => pass_block(&mut c, word)?,
            "LAYER" | "VIARULE" | "SITE" | "MACRO" | "NONDEFAULTRULE" => {
                let name = c.word("a name")?;
                pass_block(&mut c, name)?;
            }
            "VIA" => {
                let name = c.word("the via name")?.to_string();
                let via = tech_via(&mut c, &name, units)?;
                vias.insert(name, via);
            }
            "END" => {
                c.expect("LIBRARY")?;
                return Ok(vias);
            }
            _ => return refuse(&file, line, "lef", format!("unknown statement {word}")),
        }
    }
}

fn pass_block(c: &mut Cursor, name: &str) -> Result<()> {
    loop {
        if c.word(&format!("END {name}"))? == "END" && c.peek() == Some(name) {
            c.at += 1;
            return Ok(());
        }
    }
}

fn tech_via(c: &mut Cursor, name: &str, units: i64) -> Result<Via> {
    if matches!(c.peek(), Some("DEFAULT") | Some("GENERATED")) {
        c.at += 1;
    }
    let mut layer: Option<String> = None;
    let mut shapes = Vec::new();
    loop {
        let line = c.line();
        match c.word(&format!("END {name}"))? {
            "LAYER" => {
                layer = Some(c.word("the layer")?.to_string());
                c.expect(";")?;
            }
            "RECT" => {
                let Some(on) = layer.clone() else {
                    return refuse(c.file, line, "lef", format!("RECT of via {name} before any LAYER"));
                };
                let mut values = [0; 4];
                for value in &mut values {
                    let text = c.word("a coordinate")?;
                    *value = scaled(text, 2 * units)
                        .ok_or_else(|| refusal(c.file, line, "lef", format!("{text} um is not on the {units} grid")))?;
                }
                c.expect(";")?;
                let [x0, y0, x1, y1] = values;
                shapes.push(Shape {
                    layer: on,
                    rect: Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) },
                });
            }
            "RESISTANCE" => {
                c.word("a resistance")?;
                c.expect(";")?;
            }
            "END" => {
                c.expect(name)?;
                break;
            }
            other => return refuse(c.file, line, "lef", format!("{other} in via {name} is not read")),
        }
    }
    if shapes.is_empty() {
        return refuse(c.file, c.line(), "lef", format!("via {name} has no shapes"));
    }
    Ok(Via { shapes })
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = "VERSION 5.8 ;\nDESIGN t ;\nUNITS DISTANCE MICRONS 1000 ;\n";

    fn sections(special: &str) -> String {
        format!(
            "{HEADER}COMPONENTS 1 ;\n - a INV_4 + PLACED ( 460 0 ) N ;\nEND COMPONENTS\nPINS 0 ;\nEND PINS\n\
             SPECIALNETS 1 ;\n{special}END SPECIALNETS\nNETS 1 ;\n - n ( a A ) + USE SIGNAL ;\nEND NETS\nEND DESIGN\n"
        )
    }

    #[test]
    fn decimals_scale_exactly() {
        assert_eq!(scaled("0.46", 1000), Some(460));
        assert_eq!(scaled("-0.075", 2000), Some(-150));
        assert_eq!(scaled("5", 1000), Some(5000));
        assert_eq!(scaled("0.0005", 1000), None);
        assert_eq!(scaled("1e3", 1000), None);
        assert_eq!(scaled("", 1000), None);
        assert_eq!(scaled("-", 1000), None);
    }

    #[test]
    fn special_wires_keep_their_width_and_no_extension() {
        let wiring =
            " - VGND + ROUTED met1 260 + SHAPE STRIPE ( 100 2550 ) ( 900 * ) NEW met2 320 ( 500 0 ) ( * 3000 20 ) ;\n";
        let def = parse(&sections(wiring), "t.def").unwrap();
        let wires = &def.special[0].wires;
        assert_eq!(wires[0].shape.rect, Rect { x0: 200, y0: 4840, x1: 1800, y1: 5360 });
        assert_eq!(wires[1].shape.rect, Rect { x0: 680, y0: 0, x1: 1320, y1: 6040 });
        assert_eq!(wires[1].shape.layer, "met2");
    }

    #[test]
    fn via_rules_give_both_metals() {
        let text = sections(" - VGND + ROUTED met1 0 ( 1000 2000 ) v ;\n").replace(
            "COMPONENTS 1",
            "VIAS 1 ;\n - v + VIARULE M1M2_PR + CUTSIZE 150 150 + LAYERS met1 via met2 + CUTSPACING 170 170 \
             + ENCLOSURE 85 55 85 85 ;\nEND VIAS\nCOMPONENTS 1",
        );
        let def = parse(&text, "t.def").unwrap();
        let via = &def.vias["v"];
        assert_eq!(via.shapes[0], Shape { layer: "met1".into(), rect: Rect { x0: -320, y0: -260, x1: 320, y1: 260 } });
        assert_eq!(via.shapes[1].rect, Rect { x0: -320, y0: -320, x1: 320, y1: 320 });
        assert_eq!(def.special[0].vias[0], ViaUse { via: "v".into(), x: 1000, y: 2000, line: 13 });
    }

    #[test]
    fn odd_statements_are_refused_with_their_line() {
        for (special, rule) in [
            (" - VGND + ROUTED met1 260 ( 0 0 ) ( 10 10 ) ;\n", "t.def:10: rule wiring"),
            (" - VGND + ROUTED met1 0 ( 0 0 ) ( 10 0 ) ;\n", "t.def:10: rule wiring"),
            (" - VGND + POLYGON met1 ( 0 0 ) ( 10 0 ) ( 10 10 ) ;\n", "t.def:10: rule syntax"),
            (" - VGND + ROUTED met1 260 + STYLE 1 ( 0 0 ) ( 10 0 ) ;\n", "t.def:10: rule syntax"),
            (" - VGND + ROUTED met1 260 ( * 0 ) ( 10 0 ) ;\n", "t.def:10: rule syntax"),
            (" - VGND + ROUTED met1 0 ( 0 0 ) v ( 10 0 ) ;\n", "t.def:10: rule wiring"),
            (" - VGND + ROUTED met1 260 ( 0 0 ) ( 10 0 )\n - VPWR ;\n", "t.def:11: rule syntax"),
            (" - VGND + ROUTED met1 260 ( 0 0 ) 10 0 ) ;\n", "t.def:10: rule syntax: '10' in place"),
        ] {
            let error = parse(&sections(special), "t.def").unwrap_err().0;
            assert!(error.starts_with(rule), "{special}: {error}");
        }
    }

    #[test]
    fn sections_must_be_whole() {
        let good = sections("");
        assert!(parse(&good.replace("SPECIALNETS 1", "SPECIALNETS 0"), "t.def").is_ok());
        assert!(parse(&good, "t.def").unwrap_err().0.contains("rule count"));
        let good = good.replace("SPECIALNETS 1", "SPECIALNETS 0");
        assert!(parse(&good.replace("END DESIGN\n", ""), "t.def").unwrap_err().0.contains("rule truncated"));
        assert!(parse(&good.replace("NETS 1 ;", "NETS 2 ;"), "t.def").unwrap_err().0.contains("rule count"));
        assert!(parse(&good.replace("PINS 0 ;\nEND PINS\n", ""), "t.def").unwrap_err().0.contains("no PINS"));
        assert!(parse(&good.replace("VERSION 5.8", "VERSION 5.6"), "t.def").unwrap_err().0.contains("rule version"));
        assert!(parse(&good.replace("END DESIGN", "STYLES 0 ;\nEND STYLES\nEND DESIGN"), "t.def")
            .unwrap_err()
            .0
            .contains("rule section"));
        assert!(parse(&good.replace("+ USE SIGNAL ;", "+ USE SIGNAL"), "t.def").unwrap_err().0.contains("rule syntax"));
        let rows = good.replace("COMPONENTS 1", "ROW r escrow_latch_site 0 0 N DO 4 BY 1 STEP 460 0\nCOMPONENTS 1");
        assert!(parse(&rows, "t.def")
            .unwrap_err()
            .0
            .contains("t.def:5: rule syntax: the ROW statement on line 4 has no ;"));
        assert!(parse(&rows.replace("460 0\n", "460 0 ;\n"), "t.def").is_ok());
        assert!(parse(&good.replace("END DESIGN", "END DESIGN\nNETS"), "t.def")
            .unwrap_err()
            .0
            .contains("follows END DESIGN"));
        assert!(parse("", "t.def").unwrap_err().0.contains("rule truncated"));
        assert!(read(Path::new("no/such.def")).unwrap_err().0.starts_with("no/such.def: rule file"));
    }

    #[test]
    fn shapes_join_on_an_edge_but_not_a_corner() {
        let a = Rect { x0: 0, y0: 0, x1: 10, y1: 10 };
        assert!(a.joins(&Rect { x0: 10, y0: 2, x1: 20, y1: 8 }));
        assert!(a.joins(&Rect { x0: 5, y0: 5, x1: 20, y1: 20 }));
        assert!(!a.joins(&Rect { x0: 10, y0: 10, x1: 20, y1: 20 }));
        assert!(!a.joins(&Rect { x0: 11, y0: 0, x1: 20, y1: 10 }));
    }
}
