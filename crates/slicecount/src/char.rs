//! The characteriser: ngspice decks from the templates in char/NAME, run on the extracted netlist.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use crate::json::{self, Value};

pub const GENERATOR: &str = "slicecount char";

/// Input transition, 20% to 80% of the input swing, in ns.
pub const SLEWS_NS: [f64; 6] = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32];
/// Load on the output, in pF.
pub const LOADS_PF: [f64; 6] = [0.001, 0.003, 0.006, 0.012, 0.024, 0.048];

/// The edge on which input capacitance is measured.
pub const PIN_SLEW_NS: f64 = 0.04;
pub const PIN_LOAD_PF: f64 = 0.012;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub input: f64,
    pub output: f64,
    pub slew_lower: f64,
    pub slew_upper: f64,
}

/// Shares of a pin's swing: an input's from its low to its high level, an output's from VSS to VDD.
pub const THRESHOLDS: Thresholds = Thresholds { input: 0.5, output: 0.5, slew_lower: 0.2, slew_upper: 0.8 };

const START_S: f64 = 50e-12;
const SETTLE_S: f64 = 2.5e-9;
// the run goes on a little past the end of the window, which a measure at its very end could miss
const TAIL_S: f64 = 10e-12;
const STEP_S: f64 = 1e-12;
const MAX_STEP_S: f64 = 5e-12;

/// A settled output lies this share of the supply from its rail at the end of a run.
pub const SETTLED: f64 = 0.1;
pub const MAX_CAPACITANCE_PF: f64 = 0.1;
pub const MAX_STATIC_UW: f64 = 1000.0;

// the arcs check's own solver options, so that both read the same waveforms
const OPTIONS: &str = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15";

/// A cell with a differential input pair and one CMOS output that follows the true input.
#[derive(Clone, Copy, Debug)]
pub struct Cell {
    pub name: &'static str,
    pub input: &'static str,
    pub complement: &'static str,
    pub output: &'static str,
    /// Low input level as a share of VDD; the high level is VDD.
    pub low_share: f64,
}

pub const CELLS: &[Cell] = &[Cell { name: "cml2cmos", input: "A", complement: "A_N", output: "Y", low_share: 0.75 }];

pub fn cell(name: &str) -> Result<&'static Cell, String> {
    CELLS.iter().find(|c| c.name == name).ok_or_else(|| {
        let names: Vec<&str> = CELLS.iter().map(|c| c.name).collect();
        format!("no characterisation for '{name}'; the cells are: {}", names.join(", "))
    })
}

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: String,
    pub cap: String,
    pub hbt: String,
}

/// The [[corner]] tables of a signoff limits file.
pub fn corners(text: &str) -> Result<Vec<Corner>, String> {
    let mut tables: Vec<Vec<(String, String, usize)>> = Vec::new();
    let mut inside = false;
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        if line.starts_with('[') {
            inside = line == "[[corner]]";
            if inside {
                tables.push(Vec::new());
            }
            continue;
        }
        if !inside {
            continue;
        }
        let (key, value) = line.split_once('=').ok_or_else(|| format!("line {}: unreadable corner line '{line}'", number + 1))?;
        let value = value.split('#').next().unwrap_or("").trim();
        tables.last_mut().unwrap().push((key.trim().to_string(), value.to_string(), number + 1));
    }

    let mut out = Vec::new();
    for table in tables {
        let find = |key: &str| table.iter().find(|(k, _, _)| k == key);
        for (key, _, line) in &table {
            if !["name", "process", "vdd", "temp", "res", "cap", "hbt"].contains(&key.as_str()) {
                return Err(format!("line {line}: corner key '{key}' is not one the characteriser follows"));
            }
        }
        let text = |key: &str, default: Option<&str>| -> Result<String, String> {
            match (find(key), default) {
                (Some((_, value, line)), _) => value
                    .strip_prefix('"')
                    .and_then(|v| v.strip_suffix('"'))
                    .map(str::to_string)
                    .ok_or_else(|| format!("line {line}: {key} is not a quoted string")),
                (None, Some(default)) => Ok(default.to_string()),
                (None, None) => Err(format!("a corner has no {key}")),
            }
        };
        let number = |key: &str| -> Result<f64, String> {
            let (_, value, line) = find(key).ok_or_else(|| format!("a corner has no {key}"))?;
            value.parse::<f64>().ok().filter(|x| x.is_finite()).ok_or_else(|| format!("line {line}: {key} = {value} is not a number"))
        };
        out.push(Corner {
            name: text("name", None)?,
            process: text("process", None)?,
            vdd: number("vdd")?,
            temp: number("temp")?,
            res: text("res", Some("typ"))?,
            cap: text("cap", Some("typ"))?,
            hbt: text("hbt", Some("typ"))?,
        });
    }
    if out.is_empty() {
        return Err("no [[corner]] table".into());
    }
    Ok(out)
}

/// Model sections, temperature and supply, in the form signoff writes them into its own decks.
pub fn header(corner: &Corner, pdk_root: &Path) -> String {
    let models = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/models");
    let m = models.display();
    let p = &corner.process;
    format!(
        "* {name}: {p}, {vdd} V, {temp} C, res {res}, cap {cap}\n\
         .lib {m}/cornerMOSlv.lib mos_{p}\n\
         .lib {m}/cornerMOShv.lib mos_{p}\n\
         .lib {m}/cornerRES.lib res_{res}\n\
         .lib {m}/cornerCAP.lib cap_{cap}\n\
         .lib {m}/cornerHBT.lib hbt_{hbt}\n\
         .lib {m}/cornerDIO.lib dio_{p}\n\
         .include {m}/sg13g2_bondpad.lib\n\
         .option seed=1\n\
         .temp {temp}\n\
         .param vdd={vdd}",
        name = corner.name,
        vdd = corner.vdd,
        temp = corner.temp,
        res = corner.res,
        cap = corner.cap,
        hbt = corner.hbt,
    )
}

/// A number as ngspice reads it, to nine significant digits.
pub fn spice_number(x: f64) -> String {
    let text = format!("{x:.8e}");
    let (mantissa, exponent) = text.split_once('e').expect("exponent form");
    let mantissa = if mantissa.contains('.') { mantissa.trim_end_matches('0').trim_end_matches('.') } else { mantissa };
    if exponent == "0" { mantissa.to_string() } else { format!("{mantissa}e{exponent}") }
}

/// Replaces every {{key}} of the template; a key with no value is an error.
pub fn fill(template: &str, values: &[(&str, String)]) -> Result<String, String> {
    let mut out = String::new();
    let mut rest = template;
    while let Some(open) = rest.find("{{") {
        out.push_str(&rest[..open]);
        let after = &rest[open + 2..];
        let close = after.find("}}").ok_or_else(|| "a placeholder '{{' is never closed".to_string())?;
        let key = &after[..close];
        let value = values.iter().find(|(k, _)| *k == key).ok_or_else(|| format!("no value for the placeholder {{{{{key}}}}}"))?;
        out.push_str(&value.1);
        rest = &after[close + 2..];
    }
    out.push_str(rest);
    Ok(out)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Point {
    Edges { slew: usize, load: usize },
    Pins,
    /// A deck of the MCML cells' delay against load, by its place in `fanout::FANOUTS`.
    Fanout { index: usize },
}

#[derive(Clone, Debug)]
pub struct Job {
    pub name: String,
    pub point: Point,
    pub deck: String,
    /// End of the measured window, in s.
    pub window: f64,
}

fn edge_values(cell: &Cell, corner: &Corner, slew_ns: f64, load_pf: f64) -> (Vec<(&'static str, String)>, f64) {
    let vdd = corner.vdd;
    let low = cell.low_share * vdd;
    let ramp = slew_ns * 1e-9 / (THRESHOLDS.slew_upper - THRESHOLDS.slew_lower);
    let end = START_S + ramp;
    let window = end + SETTLE_S;
    let n = spice_number;
    let values = vec![
        ("vdd", n(vdd)),
        ("low", n(low)),
        ("high", n(vdd)),
        ("mid", n(low + THRESHOLDS.input * (vdd - low))),
        ("start", n(START_S)),
        ("end", n(end)),
        ("load", n(load_pf * 1e-12)),
        ("output_mid", n(THRESHOLDS.output * vdd)),
        ("output_lower", n(THRESHOLDS.slew_lower * vdd)),
        ("output_upper", n(THRESHOLDS.slew_upper * vdd)),
        ("options", format!("{OPTIONS} abstol={}", n(vdd * 1e-9))),
        ("step", n(STEP_S)),
        ("max_step", n(MAX_STEP_S)),
        ("window", n(window)),
        ("stop", n(window + TAIL_S)),
    ];
    (values, window)
}

/// Every deck of one corner: an edge pair at each grid point, and the pin deck.
pub fn jobs(cell: &Cell, corner: &Corner, templates: &Path, netlist: &Path, pdk_root: &Path) -> Result<Vec<Job>, String> {
    let read = |name: &str| {
        let path = templates.join(name);
        std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))
    };
    let edges = read("edges.sp")?;
    let pins = read("pins.sp")?;
    let common = vec![("header", header(corner, pdk_root)), ("netlist", netlist.display().to_string())];

    let mut out = Vec::new();
    for (i, &slew) in SLEWS_NS.iter().enumerate() {
        for (j, &load) in LOADS_PF.iter().enumerate() {
            let (mut values, window) = edge_values(cell, corner, slew, load);
            values.extend(common.iter().cloned());
            let deck = fill(&edges, &values).map_err(|e| format!("{}: {e}", templates.join("edges.sp").display()))?;
            out.push(Job { name: format!("edges_s{i}_l{j}"), point: Point::Edges { slew: i, load: j }, deck, window });
        }
    }
    let (mut values, window) = edge_values(cell, corner, PIN_SLEW_NS, PIN_LOAD_PF);
    values.extend(common);
    let deck = fill(&pins, &values).map_err(|e| format!("{}: {e}", templates.join("pins.sp").display()))?;
    out.push(Job { name: "pins".into(), point: Point::Pins, deck, window });
    Ok(out)
}

/// Runs every job's deck in its own folder, as many at once as `threads`, and returns what each
/// ngspice printed. Every failed run is named in the error.
pub fn run(jobs: &[Job], folder: &Path, spiceinit: &Path, threads: usize) -> Result<Vec<String>, String> {
    let next = AtomicUsize::new(0);
    let outputs: Mutex<Vec<Option<Result<String, String>>>> = Mutex::new(vec![None; jobs.len()]);
    std::thread::scope(|scope| {
        for _ in 0..threads.max(1).min(jobs.len().max(1)) {
            scope.spawn(|| loop {
                let n = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(n) else { break };
                let result = run_one(job, &folder.join(&job.name), spiceinit);
                outputs.lock().unwrap()[n] = Some(result);
            });
        }
    });
    let mut out = Vec::new();
    let mut errors = Vec::new();
    for result in outputs.into_inner().unwrap() {
        match result.expect("every job ran") {
            Ok(text) => out.push(text),
            Err(e) => errors.push(e),
        }
    }
    if errors.is_empty() { Ok(out) } else { Err(errors.join("\n")) }
}

fn run_one(job: &Job, folder: &Path, spiceinit: &Path) -> Result<String, String> {
    let deck = folder.join("deck.sp");
    let fail = |what: String| format!("deck {}: {what}", deck.display());
    std::fs::create_dir_all(folder).map_err(|e| fail(e.to_string()))?;
    std::fs::copy(spiceinit, folder.join(".spiceinit")).map_err(|e| fail(format!("{}: {e}", spiceinit.display())))?;
    std::fs::write(&deck, &job.deck).map_err(|e| fail(e.to_string()))?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .env("PDK", "ihp-sg13g2")
        .output()
        .map_err(|e| fail(format!("ngspice: {e}")))?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join("run.log"), &text).map_err(|e| fail(e.to_string()))?;
    if !output.status.success() {
        return Err(fail(format!("ngspice exited with {}; see run.log", output.status)));
    }
    Ok(text)
}

/// The figures a deck prints as `result NAME = VALUE`, each exactly once and finite.
pub fn figures(output: &str, names: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    let mut found: BTreeMap<String, f64> = BTreeMap::new();
    let mut problems = Vec::new();
    if let Some(line) = output.lines().find(|l| l.trim_start().starts_with("Error")) {
        problems.push(format!("ngspice reported '{}'", line.trim()));
    }
    for line in output.lines() {
        let Some(rest) = line.trim().strip_prefix("result ") else { continue };
        let Some((name, value)) = rest.split_once('=') else {
            problems.push(format!("unparsed line '{}'", line.trim()));
            continue;
        };
        let name = name.trim();
        let value = value.trim();
        match value.parse::<f64>() {
            Ok(x) if x.is_finite() => {
                if found.insert(name.to_string(), x).is_some() {
                    problems.push(format!("{name} printed twice"));
                }
            }
            Ok(_) => problems.push(format!("{name} = {value} is not finite")),
            Err(_) => problems.push(format!("{name} = '{value}' is not a number")),
        }
    }
    for name in names {
        if !found.contains_key(*name) {
            problems.push(format!("no {name}"));
        }
    }
    if problems.is_empty() { Ok(found) } else { Err(problems.join("; ")) }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Edge {
    pub delay_ns: f64,
    pub slew_ns: f64,
    pub energy_pj: f64,
}

pub const EDGE_NAMES: [&str; 8] = ["input", "output", "lower", "upper", "final", "charge", "current_before", "current_after"];

/// Delay, slew and internal energy of one output edge from the raw figures of an edges deck.
/// The internal energy is what the supply delivered, less the static power of the state before
/// the input's mid crossing and of the state after it, and less the load's C VDD^2 on a rise.
pub fn edge(figures: &BTreeMap<String, f64>, rise: bool, vdd: f64, load_pf: f64, window: f64) -> Result<Edge, String> {
    let side = if rise { "rise" } else { "fall" };
    let get = |name: &str| figures.get(&format!("{side}_{name}")).copied().ok_or_else(|| format!("no {side}_{name}"));
    let input = get("input")?;
    let output = get("output")?;
    let (first, second) = if rise { (get("lower")?, get("upper")?) } else { (get("upper")?, get("lower")?) };
    let final_level = get("final")?;
    let supplied = -vdd * get("charge")?;
    let before = -vdd * get("current_before")?;
    let after = -vdd * get("current_after")?;

    let delay = output - input;
    if !(delay > 0.0 && output < window) {
        return Err(format!("{side} delay {delay:.4e} s lies outside the run (input at {input:.4e} s, end {window:.4e} s)"));
    }
    let slew = second - first;
    if !(slew > 0.0 && second < window) {
        return Err(format!("{side} transition {slew:.4e} s lies outside the run"));
    }
    let rail = if rise { vdd } else { 0.0 };
    if (final_level - rail).abs() > SETTLED * vdd {
        return Err(format!("{side}: the output ends at {final_level:.4} V, more than {:.0}% of VDD from {rail} V", SETTLED * 100.0));
    }
    for (what, power) in [("before", before), ("after", after)] {
        if !(power > 0.0 && power <= MAX_STATIC_UW * 1e-6) {
            return Err(format!("{side}: static power {what} the edge {power:.4e} W lies outside 0 to {MAX_STATIC_UW} uW"));
        }
    }
    let load_energy = if rise { load_pf * 1e-12 * vdd * vdd } else { 0.0 };
    let internal = supplied - before * input - after * (window - input) - load_energy;
    if internal < 0.0 {
        return Err(format!("{side}: internal energy {internal:.4e} J is negative, of {supplied:.4e} J supplied"));
    }
    Ok(Edge { delay_ns: delay * 1e9, slew_ns: slew * 1e9, energy_pj: internal * 1e12 })
}

pub const PIN_NAMES: [&str; 8] = [
    "static_low",
    "static_high",
    "output_low",
    "output_high",
    "a_rise_charge",
    "a_fall_charge",
    "a_n_rise_charge",
    "a_n_fall_charge",
];

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PinCapacitance {
    pub rise_pf: f64,
    pub fall_pf: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pins {
    pub input: PinCapacitance,
    pub complement: PinCapacitance,
    /// Static power with the true input low, then high, in uW.
    pub static_low_uw: f64,
    pub static_high_uw: f64,
}

/// Input capacitance (charge over swing) and static power from the raw figures of the pin deck.
pub fn pins(figures: &BTreeMap<String, f64>, vdd: f64, low_share: f64) -> Result<Pins, String> {
    let get = |name: &str| figures.get(name).copied().ok_or_else(|| format!("no {name}"));
    let swing = vdd * (1.0 - low_share);
    // a source's current is positive flowing into it, so a rising input draws a negative charge
    let capacitance = |name: &str, rising: bool| -> Result<f64, String> {
        let charge = get(name)?;
        let c = if rising { -charge } else { charge } / swing * 1e12;
        if !(c > 0.0 && c <= MAX_CAPACITANCE_PF) {
            return Err(format!("{name}: capacitance {c:.4e} pF lies outside 0 to {MAX_CAPACITANCE_PF} pF"));
        }
        Ok(c)
    };
    let input = PinCapacitance { rise_pf: capacitance("a_rise_charge", true)?, fall_pf: capacitance("a_fall_charge", false)? };
    let complement = PinCapacitance { rise_pf: capacitance("a_n_rise_charge", true)?, fall_pf: capacitance("a_n_fall_charge", false)? };

    let static_power = |name: &str| -> Result<f64, String> {
        let uw = get(name)? * 1e6;
        if !(uw > 0.0 && uw <= MAX_STATIC_UW) {
            return Err(format!("{name}: {uw:.4e} uW lies outside 0 to {MAX_STATIC_UW} uW"));
        }
        Ok(uw)
    };
    for (name, rail) in [("output_low", 0.0), ("output_high", vdd)] {
        let level = get(name)?;
        if (level - rail).abs() > SETTLED * vdd {
            return Err(format!("{name}: the output rests at {level:.4} V, more than {:.0}% of VDD from {rail} V", SETTLED * 100.0));
        }
    }
    Ok(Pins { input, complement, static_low_uw: static_power("static_low")?, static_high_uw: static_power("static_high")? })
}

#[derive(Clone, Debug, PartialEq)]
pub struct Results {
    pub cell: String,
    pub corner: Corner,
    pub netlist: String,
    pub low: f64,
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    pub rise: Vec<Vec<Edge>>,
    pub fall: Vec<Vec<Edge>>,
    pub pins: Pins,
}

/// Runs and reads every deck of one corner; the first problem met in each deck is reported.
pub fn characterise(cell: &Cell, corner: &Corner, netlist: &Path, folder: &Path, pdk_root: &Path, threads: usize) -> Result<Results, String> {
    let templates = PathBuf::from("char").join(cell.name);
    let netlist = std::fs::canonicalize(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let jobs = jobs(cell, corner, &templates, &netlist, pdk_root)?;
    let spiceinit = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    if folder.exists() {
        std::fs::remove_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    let outputs = run(&jobs, folder, &spiceinit, threads)?;

    let empty = Edge { delay_ns: 0.0, slew_ns: 0.0, energy_pj: 0.0 };
    let mut rise = vec![vec![empty; LOADS_PF.len()]; SLEWS_NS.len()];
    let mut fall = rise.clone();
    let mut pins_found = None;
    let mut errors = Vec::new();
    for (job, output) in jobs.iter().zip(&outputs) {
        let deck = folder.join(&job.name).join("deck.sp");
        let result = match job.point {
            Point::Edges { slew, load } => {
                let names: Vec<String> = ["rise", "fall"].iter().flat_map(|s| EDGE_NAMES.iter().map(move |n| format!("{s}_{n}"))).collect();
                let names: Vec<&str> = names.iter().map(String::as_str).collect();
                figures(output, &names).and_then(|f| {
                    rise[slew][load] = edge(&f, true, corner.vdd, LOADS_PF[load], job.window)?;
                    fall[slew][load] = edge(&f, false, corner.vdd, LOADS_PF[load], job.window)?;
                    Ok(())
                })
            }
            Point::Pins => figures(output, &PIN_NAMES).and_then(|f| {
                pins_found = Some(pins(&f, corner.vdd, cell.low_share)?);
                Ok(())
            }),
            Point::Fanout { .. } => Err("a fanout deck among the Liberty decks".to_string()),
        };
        if let Err(e) = result {
            errors.push(format!("deck {}: {e}", deck.display()));
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }
    Ok(Results {
        cell: cell.name.to_string(),
        corner: corner.clone(),
        netlist: netlist.display().to_string(),
        low: cell.low_share * corner.vdd,
        slews_ns: SLEWS_NS.to_vec(),
        loads_pf: LOADS_PF.to_vec(),
        rise,
        fall,
        pins: pins_found.expect("the pin deck ran"),
    })
}

/// Rounds to the six significant digits that ngspice prints, so no figure claims more.
pub fn rounded(x: f64) -> f64 {
    format!("{x:.5e}").parse().expect("a formatted number")
}

fn numbers(values: &[f64]) -> Value {
    Value::List(values.iter().map(|&x| Value::Number(rounded(x))).collect())
}

fn table(edges: &[Vec<Edge>], pick: fn(&Edge) -> f64) -> Value {
    Value::List(edges.iter().map(|row| numbers(&row.iter().map(pick).collect::<Vec<_>>())).collect())
}

fn text(value: &str) -> Value {
    Value::Text(value.to_string())
}

pub fn corner_json(corner: &Corner) -> Value {
    Value::Object(vec![
        ("name".into(), text(&corner.name)),
        ("process".into(), text(&corner.process)),
        ("vdd".into(), Value::Number(corner.vdd)),
        ("temp".into(), Value::Number(corner.temp)),
        ("res".into(), text(&corner.res)),
        ("cap".into(), text(&corner.cap)),
        ("hbt".into(), text(&corner.hbt)),
    ])
}

pub fn to_json(results: &Results, cell: &Cell) -> String {
    let corner = &results.corner;
    let number = |x: f64| Value::Number(rounded(x));
    let capacitance = |c: &PinCapacitance| Value::Object(vec![("rise".into(), number(c.rise_pf)), ("fall".into(), number(c.fall_pf))]);
    let value = Value::Object(vec![
        ("generator".into(), text(GENERATOR)),
        ("cell".into(), text(&results.cell)),
        ("netlist".into(), text(&results.netlist)),
        ("corner".into(), corner_json(corner)),
        (
            "thresholds_pct".into(),
            Value::Object(vec![
                ("input".into(), Value::Number(THRESHOLDS.input * 100.0)),
                ("output".into(), Value::Number(THRESHOLDS.output * 100.0)),
                ("slew_lower".into(), Value::Number(THRESHOLDS.slew_lower * 100.0)),
                ("slew_upper".into(), Value::Number(THRESHOLDS.slew_upper * 100.0)),
            ]),
        ),
        ("input_levels".into(), numbers(&[results.low, corner.vdd])),
        ("input".into(), text(cell.input)),
        ("complement".into(), text(cell.complement)),
        ("output".into(), text(cell.output)),
        ("input_slew_ns".into(), numbers(&results.slews_ns)),
        ("load_pf".into(), numbers(&results.loads_pf)),
        ("cell_rise_ns".into(), table(&results.rise, |e| e.delay_ns)),
        ("cell_fall_ns".into(), table(&results.fall, |e| e.delay_ns)),
        ("rise_transition_ns".into(), table(&results.rise, |e| e.slew_ns)),
        ("fall_transition_ns".into(), table(&results.fall, |e| e.slew_ns)),
        ("rise_energy_pj".into(), table(&results.rise, |e| e.energy_pj)),
        ("fall_energy_pj".into(), table(&results.fall, |e| e.energy_pj)),
        (
            "capacitance_pf".into(),
            Value::Object(vec![(cell.input.into(), capacitance(&results.pins.input)), (cell.complement.into(), capacitance(&results.pins.complement))]),
        ),
        (
            "static_uw".into(),
            Value::Object(vec![("low".into(), number(results.pins.static_low_uw)), ("high".into(), number(results.pins.static_high_uw))]),
        ),
    ]);
    json::write(&value)
}

pub fn write_results(results: &Results, cell: &Cell, path: &Path) -> Result<(), String> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    std::fs::write(path, to_json(results, cell)).map_err(|e| format!("{}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases").join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    }

    fn typ() -> Corner {
        Corner { name: "typ".into(), process: "tt".into(), vdd: 1.2, temp: 25.0, res: "typ".into(), cap: "typ".into(), hbt: "typ".into() }
    }

    #[test]
    fn reads_the_locked_corners() {
        let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("../../signoff/cml.limits.toml")).unwrap();
        let corners = corners(&text).unwrap();
        assert_eq!(corners[0], typ());
        assert_eq!(corners[1].name, "slow");
        assert_eq!((corners[1].process.as_str(), corners[1].vdd, corners[1].temp), ("ss", 1.08, 125.0));
        assert_eq!((corners[1].res.as_str(), corners[1].cap.as_str()), ("wcs", "wcs"));
    }

    #[test]
    fn refuses_corners_it_cannot_follow() {
        assert!(corners("[[spec]]\nname = \"x\"\n").is_err());
        assert!(corners("[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = 1.2\n").unwrap_err().contains("temp"));
        assert!(corners("[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = high\ntemp = 25\n").is_err());
        assert!(corners("[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\nparams = {a = 1}\n").is_err());
    }

    #[test]
    fn header_names_the_corner_sections() {
        let mut slow = typ();
        slow.process = "ss".into();
        slow.res = "wcs".into();
        let text = header(&slow, Path::new("/kit"));
        assert!(text.contains(".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n"));
        assert!(text.contains("cornerRES.lib res_wcs\n"));
        assert!(text.contains("cornerCAP.lib cap_typ\n"));
        assert!(text.contains("cornerDIO.lib dio_ss\n"));
        assert!(text.ends_with(".temp 25\n.param vdd=1.2"));
    }

    #[test]
    fn rounds_to_six_digits() {
        assert_eq!(rounded(0.17228670000000001), 0.172287);
        assert_eq!(rounded(-1.0000049e-12), -1e-12);
    }

    #[test]
    fn numbers_for_ngspice() {
        assert_eq!(spice_number(1.2), "1.2");
        assert_eq!(spice_number(0.75 * 1.2), "9e-1");
        assert_eq!(spice_number(5e-12), "5e-12");
        assert_eq!(spice_number(-3.25e-3), "-3.25e-3");
    }

    #[test]
    fn fills_every_placeholder() {
        let values = [("a", "1".to_string()), ("b", "x".to_string())];
        assert_eq!(fill("v {{a}} {{b}}{{a}}", &values).unwrap(), "v 1 x1");
        assert!(fill("v {{c}}", &values).unwrap_err().contains("{{c}}"));
        assert!(fill("v {{a", &values).is_err());
    }

    #[test]
    fn decks_cover_the_grid() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let jobs = jobs(&CELLS[0], &typ(), &root.join("char/cml2cmos"), Path::new("/n.spice"), Path::new("/kit")).unwrap();
        assert_eq!(jobs.len(), SLEWS_NS.len() * LOADS_PF.len() + 1);
        assert!(jobs.iter().all(|j| !j.deck.contains("{{") && j.deck.contains(".include \"/n.spice\"") && j.deck.contains("set num_threads=1")));
        // 40 ps from 20% to 80% of the swing is a 66.7 ps ramp
        let pins = jobs.last().unwrap();
        assert!(pins.deck.contains("pwl(0 9e-1 5e-11 9e-1 1.16666667e-10 1.2)"), "{}", pins.deck);
        assert!(SLEWS_NS.windows(2).all(|w| w[0] < w[1]) && LOADS_PF.windows(2).all(|w| w[0] < w[1]));
        // four sg13g2_inv_1 inputs at typ, the load the locked rows put on a converter's output
        let fanout_pf = 4.0 * 0.00286745;
        assert!(LOADS_PF[0] < fanout_pf && fanout_pf < LOADS_PF[LOADS_PF.len() - 1]);
    }

    #[test]
    fn a_failed_run_is_named() {
        let folder = std::env::temp_dir().join(format!("slicecount-char-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let spiceinit = folder.join("spiceinit");
        std::fs::write(&spiceinit, "").unwrap();
        let deck = |body: &str| format!("runner test\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n{body}\n.endc\n.end\n");
        let jobs = [
            Job { name: "good".into(), point: Point::Pins, deck: deck("let x = v(a)\necho \"result x = $&x\""), window: 0.0 },
            Job { name: "broken".into(), point: Point::Pins, deck: "runner test\nv1 a 0 1\nr1 a\n.end\n".into(), window: 0.0 },
        ];
        let outputs = run(&jobs[..1], &folder, &spiceinit, 2).unwrap();
        assert_eq!(figures(&outputs[0], &["x"]).unwrap()["x"], 1.0);
        let error = run(&jobs, &folder, &spiceinit, 2).unwrap_err();
        assert!(error.contains("broken/deck.sp: ngspice exited") && !error.contains("good"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    const ALL: [&str; 16] = [
        "rise_input", "rise_output", "rise_lower", "rise_upper", "rise_final", "rise_charge", "rise_current_before", "rise_current_after",
        "fall_input", "fall_output", "fall_upper", "fall_lower", "fall_final", "fall_charge", "fall_current_before", "fall_current_after",
    ];

    #[test]
    fn reads_an_edges_run() {
        let f = figures(&case("char_edges.txt"), &ALL).unwrap();
        let rise = edge(&f, true, 1.2, 0.012, 2.6e-9).unwrap();
        let fall = edge(&f, false, 1.2, 0.012, 2.6e-9).unwrap();
        assert!((rise.delay_ns - 0.19).abs() < 1e-9, "{rise:?}");
        assert!((fall.delay_ns - 0.18).abs() < 1e-9, "{fall:?}");
        assert!((rise.slew_ns - 0.04).abs() < 1e-9 && (fall.slew_ns - 0.03).abs() < 1e-9);
        // 420 fJ supplied, 120 uW for 100 ps and for 2.5 ns, 17.28 fJ into the load
        assert!((rise.energy_pj - (0.42 - 0.012 - 0.3 - 0.01728)).abs() < 1e-9, "{rise:?}");
        assert!((fall.energy_pj - (0.36 - 0.012 - 0.3)).abs() < 1e-9, "{fall:?}");
    }

    #[test]
    fn missing_and_garbled_output_fail() {
        assert!(figures(&case("char_edges_missing.txt"), &ALL).unwrap_err().contains("no fall_output"));
        assert!(figures(&case("char_edges_garbled.txt"), &ALL).unwrap_err().contains("rise_upper"));
        assert!(figures(&case("char_edges_nan.txt"), &ALL).unwrap_err().contains("not finite"));
        assert!(figures(&case("char_edges_error.txt"), &ALL).unwrap_err().contains("ngspice reported"));
        assert!(figures("", &ALL).is_err());
        assert!(figures("result a = 1\nresult a = 1\n", &["a"]).unwrap_err().contains("twice"));
    }

    fn edge_figures(changes: &[(&str, f64)]) -> BTreeMap<String, f64> {
        let mut f = figures(&case("char_edges.txt"), &ALL).unwrap();
        for (name, value) in changes {
            f.insert(name.to_string(), *value);
        }
        f
    }

    #[test]
    fn edge_bounds() {
        let stop = 2.6e-9;
        let ok = |changes: &[(&str, f64)], rise: bool| edge(&edge_figures(changes), rise, 1.2, 0.012, stop);
        // the output crossing just after the input's, and just before it
        assert!(ok(&[("rise_output", 1.0000001e-10)], true).is_ok());
        assert!(ok(&[("rise_output", 0.9999999e-10)], true).unwrap_err().contains("delay"));
        // the output crossing just inside the run, and just after it
        assert!(ok(&[("fall_output", 2.5999e-9), ("fall_lower", 2.59995e-9)], false).is_ok());
        assert!(ok(&[("fall_output", 2.6001e-9)], false).unwrap_err().contains("delay"));
        // slew just positive, and zero
        assert!(ok(&[("rise_upper", 2.70001e-10)], true).is_ok());
        assert!(ok(&[("rise_upper", 2.7e-10)], true).unwrap_err().contains("transition"));
        // the slew's second crossing just inside the run, and at its end
        assert!(ok(&[("rise_upper", 2.59999e-9)], true).is_ok());
        assert!(ok(&[("rise_upper", 2.6e-9)], true).unwrap_err().contains("transition"));
        // final level just within 10% of the rail, and just outside
        assert!(ok(&[("rise_final", 1.0801)], true).is_ok());
        assert!(ok(&[("rise_final", 1.0799)], true).unwrap_err().contains("ends at"));
        assert!(ok(&[("fall_final", 0.1199)], false).is_ok());
        assert!(ok(&[("fall_final", 0.1201)], false).unwrap_err().contains("ends at"));
        // static power just within 1 mW, which leaves no energy for the edge, just over it, and none
        assert!(ok(&[("rise_current_after", -0.999e-3 / 1.2)], true).unwrap_err().contains("internal energy"));
        assert!(ok(&[("rise_current_after", -1.001e-3 / 1.2)], true).unwrap_err().contains("static power after"));
        assert!(ok(&[("rise_current_before", 0.0)], true).unwrap_err().contains("static power before"));
        // internal energy just above zero, and just below it
        let supplied = 0.012e-12 + 0.3e-12 + 0.01728e-12;
        assert!(ok(&[("rise_charge", -(supplied + 1e-19) / 1.2)], true).is_ok());
        assert!(ok(&[("rise_charge", -(supplied - 1e-19) / 1.2)], true).unwrap_err().contains("internal energy"));
    }

    fn pin_figures(changes: &[(&str, f64)]) -> BTreeMap<String, f64> {
        let mut f = figures(&case("char_pins.txt"), &PIN_NAMES).unwrap();
        for (name, value) in changes {
            f.insert(name.to_string(), *value);
        }
        f
    }

    #[test]
    fn reads_a_pin_run() {
        let pins = pins(&pin_figures(&[]), 1.2, 0.75).unwrap();
        assert!((pins.input.rise_pf - 0.0042).abs() < 1e-12 && (pins.input.fall_pf - 0.0043).abs() < 1e-12, "{pins:?}");
        assert!((pins.complement.rise_pf - 0.0019).abs() < 1e-12 && (pins.complement.fall_pf - 0.0018).abs() < 1e-12);
        assert!((pins.static_low_uw - 140.96).abs() < 1e-9 && (pins.static_high_uw - 102.729).abs() < 1e-9);
        assert!(figures(&case("char_pins_missing.txt"), &PIN_NAMES).unwrap_err().contains("no a_n_fall_charge"));
    }

    #[test]
    fn pin_bounds() {
        let ok = |changes: &[(&str, f64)]| pins(&pin_figures(changes), 1.2, 0.75);
        // 0.3 V swing: 0.1 pF is 3e-14 C
        assert!(ok(&[("a_rise_charge", -2.9999e-14)]).is_ok());
        assert!(ok(&[("a_rise_charge", -3.0001e-14)]).unwrap_err().contains("a_rise_charge"));
        assert!(ok(&[("a_fall_charge", 1e-20)]).is_ok());
        assert!(ok(&[("a_fall_charge", -1e-20)]).unwrap_err().contains("a_fall_charge"));
        assert!(ok(&[("static_low", 0.999e-3)]).is_ok());
        assert!(ok(&[("static_low", 1.001e-3)]).unwrap_err().contains("static_low"));
        assert!(ok(&[("static_high", 1e-12)]).is_ok());
        assert!(ok(&[("static_high", -1e-12)]).unwrap_err().contains("static_high"));
        assert!(ok(&[("output_high", 1.0801)]).is_ok());
        assert!(ok(&[("output_high", 1.0799)]).unwrap_err().contains("output_high"));
        assert!(ok(&[("output_low", 0.1201)]).unwrap_err().contains("output_low"));
    }
}
