//! The data sheet: the sign-off run's figures, the MCML cells' delay against load, and the kit's
//! nearest cells from its Liberty.

use std::collections::BTreeMap;
use std::fmt::Write as _;

use crate::cells;
use crate::fanout;
use crate::json;

pub const CORNERS: [&str; 2] = ["typ", "slow"];

/// The signed-off corners' Liberty files of the kit's standard cells, below PDK_ROOT.
pub const KIT_LIBERTY: [(&str, &str); 2] = [
    ("typ", "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
    ("slow", "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"),
];

/// The figures of signoff's spec/values.csv, by row and place (a corner, or a corner and sample).
#[derive(Debug, Default)]
pub struct Values {
    figures: BTreeMap<(String, String), f64>,
}

pub fn read_values(text: &str) -> Result<Values, String> {
    let mut lines = text.lines();
    let header = lines.next().ok_or("values.csv is empty")?;
    if header.trim() != "row,where,value,unit,netlist" {
        return Err(format!("values.csv begins '{header}', not its header"));
    }
    let mut values = Values::default();
    for (number, line) in lines.enumerate().filter(|(_, l)| !l.trim().is_empty()) {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 5 {
            return Err(format!("values.csv line {}: {} fields in '{line}'", number + 2, fields.len()));
        }
        let value: f64 = fields[2]
            .parse()
            .ok()
            .filter(|x: &f64| x.is_finite())
            .ok_or_else(|| format!("values.csv line {}: '{}' is not a number", number + 2, fields[2]))?;
        values.figures.insert((fields[0].to_string(), fields[1].to_string()), value);
    }
    Ok(values)
}

impl Values {
    /// The figure of a row at one corner.
    pub fn get(&self, row: &str, corner: &str) -> Result<f64, String> {
        self.figures.get(&(row.to_string(), corner.to_string())).copied().ok_or_else(|| format!("values.csv has no {row} at {corner}"))
    }

    /// The samples of a mismatch row at one corner, in their order.
    pub fn samples(&self, row: &str, corner: &str) -> Result<Vec<f64>, String> {
        let prefix = format!("{corner} sample ");
        let mut found: Vec<(u32, f64)> = Vec::new();
        for ((name, place), value) in &self.figures {
            if name != row {
                continue;
            }
            if let Some(number) = place.strip_prefix(&prefix) {
                let number = number.parse().map_err(|_| format!("values.csv: {row} at '{place}'"))?;
                found.push((number, *value));
            }
        }
        if found.is_empty() {
            return Err(format!("values.csv has no samples of {row} at {corner}"));
        }
        found.sort_by_key(|f| f.0);
        Ok(found.into_iter().map(|f| f.1).collect())
    }
}

/// Which way a figure gets worse.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Worse {
    Lower,
    Higher,
}

/// The worse of the corners' figures, with its corner.
pub fn worse<'a>(figures: &[(&'a str, f64)], way: Worse) -> Result<(&'a str, f64), String> {
    let mut out: Option<(&str, f64)> = None;
    for &(corner, value) in figures {
        let better = match (out, way) {
            (None, _) => true,
            (Some((_, held)), Worse::Lower) => value < held,
            (Some((_, held)), Worse::Higher) => value > held,
        };
        if better {
            out = Some((corner, value));
        }
    }
    out.ok_or_else(|| "no corner to take the worse of".to_string())
}

/// The cells' areas and the verdict of signoff's report.json.
#[derive(Debug)]
pub struct Report {
    pub verdict: String,
    pub areas: BTreeMap<String, f64>,
}

pub fn read_report(text: &str) -> Result<Report, String> {
    let value = json::parse(text).map_err(|e| format!("report.json: {e}"))?;
    let verdict = value.get("verdict").and_then(|v| v.text().map(str::to_string)).map_err(|e| format!("report.json: {e}"))?;
    let mut areas = BTreeMap::new();
    let json::Value::Object(figures) = value.get("figures").map_err(|e| format!("report.json: {e}"))? else {
        return Err("report.json: its figures are not an object".into());
    };
    for (name, figure) in figures {
        if let Some(cell) = name.strip_suffix(".area_um2") {
            areas.insert(cell.to_string(), figure.number().map_err(|e| format!("report.json {name}: {e}"))?);
        }
    }
    Ok(Report { verdict, areas })
}

/// Delay against fanout of one cell at one corner, from `slicecount char`.
#[derive(Clone, Debug, PartialEq)]
pub struct Fanout {
    pub arc: String,
    pub fanout: Vec<f64>,
    pub delay_ps: Vec<f64>,
    pub slope_ps: f64,
    pub intercept_ps: f64,
}

pub fn read_fanout(text: &str, cell: &str, corner: &str) -> Result<Fanout, String> {
    let value = json::parse(text)?;
    let name = value.get("cell")?.text()?;
    let at = value.get("corner")?.get("name")?.text()?;
    if name != cell || at != corner {
        return Err(format!("results of {name} at {at}, not of {cell} at {corner}"));
    }
    let fanout = value.get("fanout")?.numbers()?;
    let delay_ps = value.get("delay_ps")?.numbers()?;
    if fanout.len() != delay_ps.len() || fanout.is_empty() {
        return Err(format!("{} fanouts and {} delays", fanout.len(), delay_ps.len()));
    }
    Ok(Fanout {
        arc: value.get("arc")?.text()?.to_string(),
        fanout,
        delay_ps,
        slope_ps: value.get("slope_ps_per_fanout")?.number()?,
        intercept_ps: value.get("intercept_ps")?.number()?,
    })
}

impl Fanout {
    pub fn at(&self, fanout: f64) -> Result<f64, String> {
        self.fanout.iter().position(|&f| f == fanout).map(|i| self.delay_ps[i]).ok_or_else(|| format!("no delay at fanout {fanout}"))
    }
}

/// A delay table of the kit's Liberty: input transition (ns) by load (pF), in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    /// Bilinear between the grid points, straight on past the outer ones.
    pub fn at(&self, slew: f64, load: f64) -> f64 {
        fn span(axis: &[f64], x: f64) -> (usize, f64) {
            let i = axis.windows(2).position(|w| x <= w[1]).unwrap_or(axis.len() - 2);
            (i, (x - axis[i]) / (axis[i + 1] - axis[i]))
        }
        let (i, u) = span(&self.slews, slew);
        let (j, v) = span(&self.loads, load);
        let row = |k: usize| self.values[k][j] + v * (self.values[k][j + 1] - self.values[k][j]);
        row(i) + u * (row(i + 1) - row(i))
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitCell {
    pub area_um2: f64,
    pub rise: Table,
    pub fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

/// The text between the braces of the first group that starts with `head`, after `from`.
fn group<'a>(text: &'a str, head: &str) -> Result<&'a str, String> {
    let start = text.find(head).ok_or_else(|| format!("no '{head}'"))?;
    let open = start + text[start..].find('{').ok_or_else(|| format!("'{head}' opens no group"))?;
    let mut depth = 0;
    for (k, c) in text[open..].char_indices() {
        match c {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    return Ok(&text[open + 1..open + k]);
                }
            }
            _ => {}
        }
    }
    Err(format!("'{head}' is never closed"))
}

fn numbers_in(text: &str) -> Result<Vec<f64>, String> {
    text.split(|c: char| c == ',' || c == '"' || c == '\\' || c.is_whitespace())
        .filter(|s| !s.is_empty())
        .map(|s| s.parse::<f64>().map_err(|_| format!("'{s}' is not a number")))
        .collect()
}

fn table(text: &str, name: &str) -> Result<Table, String> {
    let body = group(text, &format!("{name} ("))?;
    let list = |key: &str| -> Result<&str, String> {
        let start = body.find(key).ok_or_else(|| format!("{name} has no {key}"))? + key.len();
        let end = start + body[start..].find(')').ok_or_else(|| format!("{name}: {key} is never closed"))?;
        Ok(&body[start..end])
    };
    let slews = numbers_in(list("index_1 (")?)?;
    let loads = numbers_in(list("index_2 (")?)?;
    let flat = numbers_in(list("values (")?)?;
    if slews.len() < 2 || loads.len() < 2 || flat.len() != slews.len() * loads.len() {
        return Err(format!("{name}: {} values on a grid of {} by {}", flat.len(), slews.len(), loads.len()));
    }
    Ok(Table { slews, loads: loads.clone(), values: flat.chunks(loads.len()).map(<[f64]>::to_vec).collect() })
}

/// A kit cell's area and the delay tables of one arc.
pub fn kit_cell(liberty: &str, cell: &str, output: &str, related: &str) -> Result<KitCell, String> {
    let body = group(liberty, &format!("cell ({cell})")).map_err(|e| format!("{cell}: {e}"))?;
    let area_line = body.split(';').find(|s| s.trim_start().starts_with("area")).ok_or_else(|| format!("{cell}: no area"))?;
    let area_um2: f64 = area_line.split(':').nth(1).and_then(|s| s.trim().parse().ok()).ok_or_else(|| format!("{cell}: area '{area_line}'"))?;
    let pin = group(body, &format!("pin ({output})")).map_err(|e| format!("{cell}: {e}"))?;
    let mut at = 0;
    while let Some(found) = pin[at..].find("timing ()") {
        let timing = group(&pin[at + found..], "timing ()")?;
        if timing.contains(&format!("related_pin : \"{related}\"")) {
            let read = |name: &str| table(timing, name).map_err(|e| format!("{cell} {related} to {output}: {e}"));
            return Ok(KitCell {
                area_um2,
                rise: read("cell_rise")?,
                fall: read("cell_fall")?,
                rise_transition: read("rise_transition")?,
                fall_transition: read("fall_transition")?,
            });
        }
        at += found + 1;
    }
    Err(format!("{cell}: no arc from {related} to {output}"))
}

/// A kit pin's input capacitance in pF.
pub fn kit_capacitance(liberty: &str, cell: &str, pin: &str) -> Result<f64, String> {
    let body = group(liberty, &format!("cell ({cell})")).map_err(|e| format!("{cell}: {e}"))?;
    let pin_body = group(body, &format!("pin ({pin})")).map_err(|e| format!("{cell}: {e}"))?;
    let line = pin_body
        .split(';')
        .find(|s| s.trim_start().starts_with("capacitance"))
        .ok_or_else(|| format!("{cell} {pin}: no capacitance"))?;
    line.split(':').nth(1).and_then(|s| s.trim().parse().ok()).ok_or_else(|| format!("{cell} {pin}: capacitance '{line}'"))
}

impl KitCell {
    /// The slower edge's delay in ps at a load, with the input transition that the same cell would
    /// give at that load, found by repeating from 0.05 ns.
    pub fn delay_ps(&self, load_pf: f64) -> f64 {
        let mut slew = 0.05;
        for _ in 0..8 {
            slew = self.rise_transition.at(slew, load_pf).max(self.fall_transition.at(slew, load_pf));
        }
        1e3 * self.rise.at(slew, load_pf).max(self.fall.at(slew, load_pf))
    }
}

/// A polyline plot of delay against fanout, one line per corner, as SVG.
pub fn plot(cell: &str, arc: &str, lines: &[(&str, &Fanout)]) -> String {
    let (width, height, left, bottom, top, right) = (480.0, 300.0, 60.0, 40.0, 30.0, 20.0);
    let most_fanout = lines.iter().flat_map(|l| l.1.fanout.iter()).fold(1.0f64, |a, &b| a.max(b));
    let most_delay = lines.iter().flat_map(|l| l.1.delay_ps.iter()).fold(1.0f64, |a, &b| a.max(b));
    let step = [10.0, 20.0, 50.0, 100.0, 200.0].into_iter().find(|s| most_delay / s <= 8.0).unwrap_or(500.0);
    let top_delay = (most_delay / step).ceil() * step;
    let x = |f: f64| left + f / most_fanout * (width - left - right);
    let y = |d: f64| height - bottom - d / top_delay * (height - bottom - top);
    let mut svg = String::new();
    let _ = writeln!(svg, "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{width}\" height=\"{height}\" font-family=\"sans-serif\" font-size=\"12\">");
    let _ = writeln!(svg, "<text x=\"{left}\" y=\"18\">{cell}, {arc}: delay against fanout of cml_buf_x1 inputs</text>");
    let _ = writeln!(svg, "<line x1=\"{left}\" y1=\"{}\" x2=\"{}\" y2=\"{}\" stroke=\"black\"/>", y(0.0), width - right, y(0.0));
    let _ = writeln!(svg, "<line x1=\"{left}\" y1=\"{}\" x2=\"{left}\" y2=\"{top}\" stroke=\"black\"/>", y(0.0));
    let mut tick = 0.0;
    while tick <= top_delay {
        let _ = writeln!(svg, "<text x=\"{}\" y=\"{:.1}\" text-anchor=\"end\">{tick}</text>", left - 6.0, y(tick) + 4.0);
        tick += step;
    }
    for f in lines.first().map(|l| l.1.fanout.clone()).unwrap_or_default() {
        let _ = writeln!(svg, "<text x=\"{:.1}\" y=\"{}\" text-anchor=\"middle\">{f}</text>", x(f), height - bottom + 16.0);
    }
    let _ = writeln!(svg, "<text x=\"{:.1}\" y=\"{}\" text-anchor=\"middle\">fanout</text>", (left + width - right) / 2.0, height - 6.0);
    let _ = writeln!(svg, "<text x=\"14\" y=\"{:.1}\" transform=\"rotate(-90 14 {:.1})\" text-anchor=\"middle\">delay (ps)</text>", height / 2.0, height / 2.0);
    for (index, (corner, line)) in lines.iter().enumerate() {
        let colour = ["#1f5fa8", "#b8401a"][index % 2];
        let points: Vec<String> = line.fanout.iter().zip(&line.delay_ps).map(|(&f, &d)| format!("{:.1},{:.1}", x(f), y(d))).collect();
        let _ = writeln!(svg, "<polyline points=\"{}\" fill=\"none\" stroke=\"{colour}\" stroke-width=\"2\"/>", points.join(" "));
        for point in &points {
            let (px, py) = point.split_once(',').expect("a point");
            let _ = writeln!(svg, "<circle cx=\"{px}\" cy=\"{py}\" r=\"3\" fill=\"{colour}\"/>");
        }
        let _ = writeln!(svg, "<text x=\"{}\" y=\"{}\" fill=\"{colour}\">{corner}</text>", left + 12.0, top + 16.0 * (index as f64 + 1.0));
    }
    svg.push_str("</svg>\n");
    svg
}

/// Port names and directions of a cell, from the design this build draws.
pub fn pins(cell: &str) -> Result<String, String> {
    let design = cells::build(cell).ok_or_else(|| format!("no cell {cell}"))?;
    Ok(design.ports.iter().map(|p| p.name).collect::<Vec<_>>().join(", "))
}

pub fn fanout_cells() -> Vec<&'static str> {
    fanout::CELLS.iter().map(|c| c.name).collect()
}

/// What one row of a cell's table shows.
#[derive(Clone, Copy, Debug)]
pub enum Figure {
    /// A spec row of the sign-off run, with the way it gets worse where a bound has one.
    Spec(&'static str, Option<Worse>),
    /// The least and greatest of a mismatch row's samples.
    Samples(&'static str),
    /// VDD times a spec row's current, in uW.
    Power(&'static str),
    /// The char run's delay at a fanout.
    Delay(f64),
    /// An input's capacitance in fF from a spec row, beside the kit cell's pin of that name.
    Input(&'static str, &'static str),
    /// A spec row's capacitance in cml_buf_x1 inputs, over buf_input_capacitance at its corner.
    Units(&'static str),
    /// How many samples of a mismatch row of 1 or 0 passed.
    Passes(&'static str),
}

/// The row whose capacitance is one cml_buf_x1 input.
pub const UNIT_INPUT: &str = "buf_input_capacitance";

pub struct Row {
    pub label: &'static str,
    pub figure: Figure,
}

/// The kit's nearest cell and the arc compared.
pub struct Kit {
    pub cell: &'static str,
    pub output: &'static str,
    pub related: &'static str,
}

pub struct Section {
    pub cell: &'static str,
    pub about: &'static str,
    pub rows: Vec<Row>,
    pub kit: Option<Kit>,
}

fn row(label: &'static str, figure: Figure) -> Row {
    Row { label, figure }
}

/// The data sheet's cells, in the order of the cells page.
pub fn sections() -> Vec<Section> {
    use Figure::*;
    vec![
        Section {
            cell: "cml_buf_x1",
            about: "MCML buffer, Y = A.",
            rows: vec![
                row("swing (mV)", Spec("buf_swing", Some(Worse::Lower))),
                row("swing over 30 samples (mV)", Samples("buf_swing_mismatch")),
                row("tail current (uA)", Spec("buf_tail_current", None)),
                row("supply current (uA)", Spec("buf_supply_current", None)),
                row("static power (uW)", Power("buf_supply_current")),
                row("delay A to Y, FO1 (ps)", Delay(1.0)),
                row("delay A to Y, FO4 (ps)", Delay(4.0)),
                row("delay A to Y, FO4, sign-off (ps)", Spec("buf_delay", Some(Worse::Higher))),
                row("toggle rate (GHz)", Spec("buf_toggle", Some(Worse::Lower))),
                row("input capacitance of A (fF)", Input(UNIT_INPUT, "A")),
            ],
            kit: Some(Kit { cell: "sg13g2_buf_1", output: "X", related: "A" }),
        },
        Section {
            cell: "cml_clkbuf",
            about: "The clock buffer inside cml_dff, driven by a cml_buf_x1 and loaded by the clock pairs of one cml_dff. At rest its outputs swing about 0.4 VDD for cml_latch's clock pins, and less at speed (design review K4).",
            rows: vec![
                row("clock swing at rest (mV)", Spec("clkbuf_clock_swing", None)),
                row("tail margin (mV)", Spec("clkbuf_tail_margin", Some(Worse::Lower))),
                row("supply current (uA)", Spec("clkbuf_supply_current", None)),
                row("static power (uW)", Power("clkbuf_supply_current")),
                row("input capacitance of A (fF)", Input("clkbuf_input_capacitance", "A")),
                row("input capacitance of A (cml_buf_x1 inputs)", Units("clkbuf_input_capacitance")),
            ],
            kit: None,
        },
        Section {
            cell: "cml_latch",
            about: "MCML D latch, transparent while CLK is 1, its clock at cml_clkbuf's levels.",
            rows: vec![
                row("swing, held with D opposite Q (mV)", Spec("latch_swing", Some(Worse::Lower))),
                row("swing over 30 samples (mV)", Samples("latch_swing_mismatch")),
                row("tail current (uA)", Spec("latch_tail_current", None)),
                row("supply current (uA)", Spec("latch_supply_current", None)),
                row("static power (uW)", Power("latch_supply_current")),
                row("delay D to Q, FO1 (ps)", Delay(1.0)),
                row("delay D to Q, FO4 (ps)", Delay(4.0)),
                row("share of the tail steered (%)", Spec("latch_steer", Some(Worse::Lower))),
                row("tail margin (mV)", Spec("latch_tail_margin", Some(Worse::Lower))),
                row("data margin (mV)", Spec("latch_data_margin", Some(Worse::Lower))),
            ],
            kit: Some(Kit { cell: "sg13g2_dlhq_1", output: "Q", related: "D" }),
        },
        Section {
            cell: "cml_dff",
            about: "MCML D flip-flop with its own cml_clkbuf, Q takes D at the rise of CLK.",
            rows: vec![
                row("swing, least of both clock levels (mV)", Spec("dff_swing", Some(Worse::Lower))),
                row("swing over 30 samples (mV)", Samples("dff_swing_mismatch")),
                row("supply current (uA)", Spec("dff_supply_current", None)),
                row("static power (uW)", Power("dff_supply_current")),
                row("delay CLK to Q, FO1 (ps)", Delay(1.0)),
                row("delay CLK to Q, FO4 (ps)", Delay(4.0)),
                row("divide-by-2 rate (GHz)", Spec("dff_toggle", Some(Worse::Lower))),
                row("sg13g2_dfrbp_1 divide-by-2 rate (GHz)", Spec("dff_kit_toggle", None)),
                row("samples dividing at 2.0 GHz (typ) and 1.5 GHz (slow)", Passes("dff_divides_mismatch")),
                row("input capacitance of CLK (fF)", Input("dff_clock_capacitance", "CLK")),
                row("input capacitance of CLK (cml_buf_x1 inputs)", Units("dff_clock_capacitance")),
            ],
            kit: Some(Kit { cell: "sg13g2_dfrbp_1", output: "Q", related: "CLK" }),
        },
        Section {
            cell: "cml_bias",
            about: "Replica bias of VRFP and VRFN for up to 60 tiles. No kit cell does its work.",
            rows: vec![
                row("replica swing (mV)", Spec("bias_swing", Some(Worse::Lower))),
                row("supply current (uA)", Spec("bias_supply_current", None)),
                row("static power (uW)", Power("bias_supply_current")),
                row("start-up after a 10 ns ramp (ns)", Spec("bias_startup", Some(Worse::Higher))),
                row("start-up with 60 tiles (ns)", Spec("bias_load_startup", Some(Worse::Higher))),
            ],
            kit: None,
        },
        Section {
            cell: "cml2cmos",
            about: "MCML to full swing, a row cell with Liberty, loaded by four sg13g2_inv_1. No kit cell takes MCML levels.",
            rows: vec![
                row("toggle rate (GHz)", Spec("c2c_toggle", Some(Worse::Lower))),
                row("duty cycle at 1 GHz (%)", Spec("c2c_duty", None)),
                row("duty cycle over 30 samples (%)", Samples("c2c_duty_mismatch")),
                row("supply current at 1 GHz (uA)", Spec("c2c_supply_current", None)),
            ],
            kit: None,
        },
    ]
}

/// Everything the page is written from.
pub struct Inputs {
    pub values: Values,
    pub report: Report,
    /// Delay against fanout by cell and corner.
    pub fanouts: BTreeMap<(String, String), Fanout>,
    /// The kit's Liberty text by corner.
    pub kit: BTreeMap<String, String>,
    pub vdd: BTreeMap<String, f64>,
    /// The tree the sign-off run was made from, as `git describe --always --dirty` gave it.
    pub run: String,
}

impl Inputs {
    /// One corner's figure of a row; a row of samples has none.
    fn figure(&self, cell: &str, figure: Figure, corner: &str) -> Result<f64, String> {
        match figure {
            Figure::Spec(name, _) | Figure::Input(name, _) => self.values.get(name, corner),
            Figure::Units(name) => Ok(self.values.get(name, corner)? / self.values.get(UNIT_INPUT, corner)?),
            Figure::Power(name) => {
                let vdd = self.vdd.get(corner).ok_or_else(|| format!("no VDD at {corner}"))?;
                Ok(vdd * self.values.get(name, corner)?)
            }
            Figure::Delay(fanout) => self
                .fanouts
                .get(&(cell.to_string(), corner.to_string()))
                .ok_or_else(|| format!("no char results of {cell} at {corner}"))?
                .at(fanout),
            Figure::Samples(name) | Figure::Passes(name) => Err(format!("{name} has samples, not one figure")),
        }
    }
}

fn number(x: f64) -> String {
    match x.abs() {
        a if a >= 100.0 => format!("{x:.1}"),
        a if a >= 10.0 => format!("{x:.2}"),
        a if a >= 0.01 || a == 0.0 => format!("{x:.3}"),
        _ => format!("{x:.2e}"),
    }
}

/// An RST simple table from a header and rows.
fn rst_table(header: &[String], rows: &[Vec<String>]) -> String {
    let widths: Vec<usize> = (0..header.len())
        .map(|c| rows.iter().map(|r| r[c].chars().count()).chain([header[c].chars().count()]).max().unwrap_or(1))
        .collect();
    let rule = widths.iter().map(|w| "=".repeat(*w)).collect::<Vec<_>>().join("  ");
    let line = |cells: &[String]| {
        cells.iter().zip(&widths).map(|(c, w)| format!("{c:<w$}")).collect::<Vec<_>>().join("  ").trim_end().to_string()
    };
    let mut out = format!("{rule}\n{}\n{rule}\n", line(header));
    for r in rows {
        out.push_str(&line(r));
        out.push('\n');
    }
    out.push_str(&rule);
    out.push('\n');
    out
}

/// "N of M" for the samples of a row of 1 or 0; any other value fails.
pub fn passes(samples: &[f64]) -> Result<String, String> {
    if let Some(odd) = samples.iter().find(|&&x| x != 0.0 && x != 1.0) {
        return Err(format!("a sample of {odd} where 1 or 0 was expected"));
    }
    if samples.is_empty() {
        return Err("no samples".into());
    }
    Ok(format!("{} of {}", samples.iter().filter(|&&x| x == 1.0).count(), samples.len()))
}

/// `git describe --always --dirty` in words.
pub fn tree_words(described: &str) -> Result<String, String> {
    let described = described.trim();
    let valid = |c: &str| !c.is_empty() && c.chars().all(|x| x.is_ascii_hexdigit());
    match described.strip_suffix("-dirty") {
        Some(commit) if valid(commit) => Ok(format!("commit {commit} with uncommitted changes")),
        None if valid(described) => Ok(format!("commit {described}")),
        _ => Err(format!("'{described}' names no commit")),
    }
}

/// The page and its plots, each plot as a file name and its SVG text.
pub fn page(inputs: &Inputs) -> Result<(String, Vec<(String, String)>), String> {
    let mut text = String::new();
    let mut plots = Vec::new();
    let _ = writeln!(
        text,
        ".. generated by `slicecount datasheet` from build/signoff/cml/spec/values.csv, build/signoff/cml/report.json,\n   build/char/CELL/CORNER.json and the kit's Liberty; a rebuild overwrites it\n"
    );
    let _ = write!(
        text,
        "Data sheet\n==========\n\n\
         The figures below come from the runs on {run}: ``signoff run signoff/cml.toml`` (marked S),\n\
         whose verdict was {verdict}, and ``slicecount char`` (marked C) on the netlists that\n\
         ``signoff extract`` wrote. The kit's cells (marked K) are read from its Liberty of the same\n\
         corner. typ is tt, 1.20 V, 25 C and slow is ss, 1.08 V, 125 C. MCML outputs are loaded by\n\
         cml_buf_x1 inputs and the kit's by sg13g2_inv_1 inputs, FO4 meaning four of them. A kit delay\n\
         is the slower edge at its load, with the input transition that the same cell gives at that\n\
         load. The worse column gives the worse corner of a figure that a bound limits from one side.\n\
         Static power is VDD times the supply current for an MCML cell and the leakage of the kit's\n\
         Liberty for a kit cell.\n\n",
        run = tree_words(&inputs.run)?,
        verdict = inputs.report.verdict,
    );
    for section in sections() {
        let cell = section.cell;
        let _ = write!(text, "{cell}\n{}\n\n{}\n\n", "-".repeat(cell.len()), section.about);
        let area = inputs.report.areas.get(cell).copied().ok_or_else(|| format!("report.json has no area of {cell}"))?;
        let _ = writeln!(text, "Pins: {}. Area {} um\\ :sup:`2` (S).\n", pins(cell)?, number(area));
        if section.rows.is_empty() {
            continue;
        }

        let kit = match &section.kit {
            Some(k) => {
                let mut by_corner = Vec::new();
                for corner in CORNERS {
                    let lib = inputs.kit.get(corner).ok_or_else(|| format!("no kit Liberty at {corner}"))?;
                    let arc = kit_cell(lib, k.cell, k.output, k.related)?;
                    let inverter = kit_capacitance(lib, "sg13g2_inv_1", "A")?;
                    let leakage_pw = {
                        let body = group(lib, &format!("cell ({})", k.cell))?;
                        let line = body.split(';').find(|s| s.trim_start().starts_with("cell_leakage_power")).ok_or("no leakage")?;
                        line.split(':').nth(1).and_then(|s| s.trim().parse::<f64>().ok()).ok_or("leakage")?
                    };
                    by_corner.push((arc, inverter, leakage_pw));
                }
                Some((k, by_corner))
            }
            None => None,
        };

        let mut header: Vec<String> = ["figure", "source", "typ", "slow", "worse"].map(String::from).to_vec();
        if let Some((k, _)) = &kit {
            header.push(format!("{} typ", k.cell));
            header.push(format!("{} slow", k.cell));
        }
        let mut rows = Vec::new();
        for r in &section.rows {
            let mut cells = vec![r.label.to_string()];
            cells.push(if matches!(r.figure, Figure::Delay(_)) { "C" } else { "S" }.to_string());
            for corner in CORNERS {
                cells.push(match r.figure {
                    Figure::Samples(name) => {
                        let samples = inputs.values.samples(name, corner)?;
                        let least = samples.iter().copied().fold(f64::INFINITY, f64::min);
                        let most = samples.iter().copied().fold(f64::NEG_INFINITY, f64::max);
                        format!("{} to {}", number(least), number(most))
                    }
                    Figure::Passes(name) => passes(&inputs.values.samples(name, corner)?)?,
                    _ => number(inputs.figure(cell, r.figure, corner)?),
                });
            }
            let way = match r.figure {
                Figure::Spec(_, way) => way,
                Figure::Delay(_) => Some(Worse::Higher),
                _ => None,
            };
            cells.push(match way {
                Some(way) => {
                    let figures: Vec<(&str, f64)> =
                        CORNERS.iter().map(|c| Ok((*c, inputs.figure(cell, r.figure, c)?))).collect::<Result<_, String>>()?;
                    worse(&figures, way)?.0.to_string()
                }
                None => String::new(),
            });
            if let Some((k, by_corner)) = &kit {
                for (corner, (arc, inverter, leakage_pw)) in CORNERS.iter().zip(by_corner) {
                    cells.push(match r.figure {
                        Figure::Delay(n) => format!("{} (K)", number(arc.delay_ps(n * inverter))),
                        Figure::Input(_, pin) => {
                            let lib = inputs.kit.get(*corner).ok_or_else(|| format!("no kit Liberty at {corner}"))?;
                            format!("{} (K)", number(1e3 * kit_capacitance(lib, k.cell, pin)?))
                        }
                        Figure::Power(_) => format!("{} (K)", number(leakage_pw * 1e-6)),
                        _ => String::new(),
                    });
                }
            }
            rows.push(cells);
        }
        if let Some((k, by_corner)) = &kit {
            let mut cells = vec!["area (um2)".to_string(), "S".into(), number(area), String::new(), String::new()];
            for (arc, _, _) in by_corner {
                cells.push(format!("{} (K)", number(arc.area_um2)));
            }
            rows.push(cells);
            if k.cell == "sg13g2_dfrbp_1" {
                let ratio: Vec<String> = CORNERS
                    .iter()
                    .map(|c| Ok(format!("{:.2}", inputs.values.get("dff_toggle", c)? / inputs.values.get("dff_kit_toggle", c)?)))
                    .collect::<Result<_, String>>()?;
                rows.push(vec!["divide-by-2 rate over the kit's".to_string(), "S".into(), ratio[0].clone(), ratio[1].clone(), String::new(), String::new(), String::new()]);
            }
        }
        text.push_str(&rst_table(&header, &rows));
        text.push('\n');

        let lines: Vec<(&str, &Fanout)> =
            CORNERS.iter().filter_map(|c| inputs.fanouts.get(&(cell.to_string(), c.to_string())).map(|f| (*c, f))).collect();
        if lines.len() == CORNERS.len() {
            let arc = lines[0].1.arc.clone();
            let file = format!("datasheet/{cell}_delay.svg");
            plots.push((file.clone(), plot(cell, &arc, &lines)));
            let fit: Vec<String> = lines.iter().map(|(c, f)| format!("{} ps plus {} ps per fanout at {c}", number(f.intercept_ps), number(f.slope_ps))).collect();
            let _ = write!(text, "Delay {arc} against fanout (C), fitted as {}.\n\n.. image:: {file}\n\n", fit.join(" and "));
        }
    }
    Ok((text, plots))
}

#[cfg(test)]
mod tests {
    use super::*;

    const VALUES: &str = "row,where,value,unit,netlist\n\
        buf_swing,typ,279.9,mV,layout\n\
        buf_swing,slow,264.7,mV,layout\n\
        buf_swing_mismatch,slow sample 2,250.0,mV,layout\n\
        buf_swing_mismatch,slow sample 1,241.1,mV,layout\n";

    #[test]
    fn reads_rows_corners_and_samples() {
        let values = read_values(VALUES).unwrap();
        assert_eq!(values.get("buf_swing", "slow"), Ok(264.7));
        assert_eq!(values.samples("buf_swing_mismatch", "slow"), Ok(vec![241.1, 250.0]));
    }

    #[test]
    fn a_missing_row_corner_or_sample_fails() {
        let values = read_values(VALUES).unwrap();
        assert!(values.get("buf_delay", "typ").is_err());
        assert!(values.get("buf_swing", "fast").is_err());
        assert!(values.samples("buf_swing_mismatch", "typ").is_err());
    }

    #[test]
    fn a_garbled_or_headless_file_fails() {
        assert!(read_values("").is_err());
        assert!(read_values("row,value\nbuf_swing,typ,279.9,mV,layout\n").is_err());
        assert!(read_values("row,where,value,unit,netlist\nbuf_swing,typ,27.9.9,mV,layout\n").is_err());
        assert!(read_values("row,where,value,unit,netlist\nbuf_swing,typ,nan,mV,layout\n").is_err());
        assert!(read_values("row,where,value,unit,netlist\nbuf_swing,typ,279.9\n").is_err());
    }

    #[test]
    fn the_worse_corner_in_either_order() {
        assert_eq!(worse(&[("typ", 46.4), ("slow", 63.0)], Worse::Higher), Ok(("slow", 63.0)));
        assert_eq!(worse(&[("slow", 63.0), ("typ", 46.4)], Worse::Higher), Ok(("slow", 63.0)));
        assert_eq!(worse(&[("typ", 279.9), ("slow", 264.7)], Worse::Lower), Ok(("slow", 264.7)));
        assert_eq!(worse(&[("slow", 264.7), ("typ", 279.9)], Worse::Lower), Ok(("slow", 264.7)));
        assert!(worse(&[], Worse::Lower).is_err());
    }

    #[test]
    fn reads_the_report() {
        let report = read_report(r#"{"verdict": "OPEN", "release": false, "figures": {"cml_dff.area_um2": 221.36, "spec.buf_swing": 264.7}}"#).unwrap();
        assert_eq!(report.verdict, "OPEN");
        assert_eq!(report.areas.get("cml_dff"), Some(&221.36));
        assert!(read_report(r#"{"verdict": "OPEN", "figures": {"cml_dff.area_um2": "wide"}}"#).is_err());
        assert!(read_report(r#"{"figures": {}}"#).is_err());
        assert!(read_report("{").is_err());
    }

    const FANOUT: &str = r#"{"cell": "cml_buf_x1", "arc": "A to Y", "corner": {"name": "typ"}, "fanout": [1, 2, 4, 8],
        "delay_ps": [24.1, 31.7, 46.4, 76.0], "intercept_ps": 16.8, "slope_ps_per_fanout": 7.41}"#;

    #[test]
    fn reads_delay_against_fanout() {
        let fanout = read_fanout(FANOUT, "cml_buf_x1", "typ").unwrap();
        assert_eq!(fanout.at(4.0), Ok(46.4));
        assert!(fanout.at(3.0).is_err());
        assert!(read_fanout(FANOUT, "cml_buf_x1", "slow").is_err());
        assert!(read_fanout(&FANOUT.replace("[24.1, 31.7, 46.4, 76.0]", "[24.1, 31.7]"), "cml_buf_x1", "typ").is_err());
    }

    const LIBERTY: &str = r#"library (x) {
  cell (kit_buf) {
    area : 7.2576;
    pin (A) { direction : "input"; capacitance : 0.0022; }
    pin (X) {
      timing () {
        related_pin : "A";
        cell_rise (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.011"); values ( "0.02, 0.12", "0.04, 0.14" ); }
        rise_transition (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.011"); values ( "0.01, 0.1", "0.01, 0.1" ); }
        cell_fall (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.011"); values ( "0.02, 0.10", "0.04, 0.12" ); }
        fall_transition (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.011"); values ( "0.01, 0.08", "0.01, 0.08" ); }
      }
    }
  }
}"#;

    #[test]
    fn reads_a_kit_arc_and_interpolates() {
        let cell = kit_cell(LIBERTY, "kit_buf", "X", "A").unwrap();
        assert_eq!(cell.area_um2, 7.2576);
        assert!((cell.rise.at(0.055, 0.006) - 0.08).abs() < 1e-12);
        assert!((cell.rise.at(0.01, 0.001) - 0.02).abs() < 1e-12);
        assert_eq!(kit_capacitance(LIBERTY, "kit_buf", "A"), Ok(0.0022));
        assert!(kit_cell(LIBERTY, "kit_buf", "X", "B").is_err());
        assert!(kit_cell(LIBERTY, "nokit_buf", "X", "A").is_err());
        assert!(kit_cell(&LIBERTY.replace("0.04, 0.14", "0.04"), "kit_buf", "X", "A").is_err());
    }

    #[test]
    fn the_kit_delay_takes_the_slower_edge() {
        let cell = kit_cell(LIBERTY, "kit_buf", "X", "A").unwrap();
        // the rising transition, 0.01 ns plus 9 ns per pF past the first load, is the one taken
        let load = 0.006;
        let slew = 0.01 + 9.0 * (load - 0.001);
        let rise = cell.rise.at(slew, load);
        assert!((cell.delay_ps(load) - 1e3 * rise).abs() < 1e-9);
    }

    #[test]
    fn passing_samples_are_counted_and_odd_ones_fail() {
        assert_eq!(passes(&[1.0, 0.0, 1.0]), Ok("2 of 3".to_string()));
        assert_eq!(passes(&[0.0, 1.0, 1.0]), Ok("2 of 3".to_string()));
        assert!(passes(&[1.0, 0.5]).is_err());
        assert!(passes(&[]).is_err());
    }

    #[test]
    fn a_capacitance_in_buffer_inputs_divides_by_the_buffer_at_its_corner() {
        let values = read_values(
            "row,where,value,unit,netlist\n\
             buf_input_capacitance,typ,2.5,fF,layout\n\
             buf_input_capacitance,slow,2.0,fF,layout\n\
             clkbuf_input_capacitance,typ,10.0,fF,layout\n\
             clkbuf_input_capacitance,slow,9.0,fF,layout\n",
        )
        .unwrap();
        let inputs = Inputs {
            values,
            report: Report { verdict: "OPEN".into(), areas: BTreeMap::new() },
            fanouts: BTreeMap::new(),
            kit: BTreeMap::new(),
            vdd: BTreeMap::new(),
            run: "6b0deed".into(),
        };
        let units = Figure::Units("clkbuf_input_capacitance");
        assert_eq!(inputs.figure("cml_clkbuf", units, "typ"), Ok(4.0));
        assert_eq!(inputs.figure("cml_clkbuf", units, "slow"), Ok(4.5));
        assert!(inputs.figure("cml_clkbuf", Figure::Units("dff_clock_capacitance"), "typ").is_err());
    }

    #[test]
    fn the_tree_in_words() {
        assert_eq!(tree_words("6b0deed\n"), Ok("commit 6b0deed".to_string()));
        assert_eq!(tree_words("6b0deed-dirty"), Ok("commit 6b0deed with uncommitted changes".to_string()));
        assert!(tree_words("").is_err());
        assert!(tree_words("v1.0-3-g6b0deed").is_err());
    }

    #[test]
    fn every_section_names_a_drawn_cell() {
        for section in sections() {
            assert!(pins(section.cell).is_ok(), "{}", section.cell);
        }
    }

    #[test]
    fn an_rst_table_pads_its_columns() {
        let table = rst_table(&["a".into(), "bb".into()], &[vec!["ccc".into(), "d".into()]]);
        assert_eq!(table, "===  ==\na    bb\n===  ==\nccc  d\n===  ==\n");
    }

    #[test]
    fn the_plot_has_a_line_for_each_corner() {
        let fanout = read_fanout(FANOUT, "cml_buf_x1", "typ").unwrap();
        let svg = plot("cml_buf_x1", "A to Y", &[("typ", &fanout), ("slow", &fanout)]);
        assert_eq!(svg.matches("<polyline").count(), 2);
        assert_eq!(svg.matches("<circle").count(), 8);
    }
}
