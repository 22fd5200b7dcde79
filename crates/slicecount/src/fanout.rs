//! Delay against load of the MCML cells: one short transient at each fanout of cml_buf_x1 inputs.

use std::path::{Path, PathBuf};

use crate::char::{self, Corner, Job, Point};
use crate::json::{self, Value};

pub const FANOUTS: [usize; 4] = [1, 2, 4, 8];

/// The low MCML level as a share of VDD.
const LOW_SHARE: f64 = 0.75;

#[derive(Clone, Copy, Debug)]
pub struct Cell {
    pub name: &'static str,
    /// The arc whose delay the deck measures.
    pub arc: &'static str,
    /// Extracted netlists the deck includes.
    pub netlists: &'static [&'static str],
}

pub const CELLS: &[Cell] = &[
    Cell { name: "cml_buf_x1", arc: "A to Y", netlists: &["cml_bias", "cml_buf_x1"] },
    Cell { name: "cml_latch", arc: "D to Q while CLK is 1", netlists: &["cml_bias", "cml_buf_x1", "cml_clkbuf", "cml_latch"] },
    Cell { name: "cml_dff", arc: "CLK to Q", netlists: &["cml_bias", "cml_buf_x1", "cml_clkbuf", "cml_latch", "cml_dff"] },
];

pub fn cell(name: &str) -> Option<&'static Cell> {
    CELLS.iter().find(|c| c.name == name)
}

/// `count` cml_buf_x1 inputs on the cell's output pair, y and y_n in every template.
pub fn loads(count: usize) -> String {
    (1..=count).map(|k| format!("Xload{k} y y_n out{k} out{k}_n vrfp vrfn vdd 0 cml_buf_x1")).collect::<Vec<_>>().join("\n")
}

/// One deck for each fanout.
pub fn jobs(cell: &Cell, corner: &Corner, template: &str, extracted: &Path, pdk_root: &Path) -> Result<Vec<Job>, String> {
    let includes: Vec<String> =
        cell.netlists.iter().map(|n| format!(".include \"{}\"", extracted.join(format!("{n}.spice")).display())).collect();
    let mut out = Vec::new();
    for (index, &fanout) in FANOUTS.iter().enumerate() {
        let values = vec![
            ("header", char::header(corner, pdk_root)),
            ("netlists", includes.join("\n")),
            ("vdd", char::spice_number(corner.vdd)),
            ("low", char::spice_number(LOW_SHARE * corner.vdd)),
            ("loads", loads(fanout)),
        ];
        let deck = char::fill(template, &values)?;
        out.push(Job { name: format!("fanout_{fanout}"), point: Point::Fanout { index }, deck, window: 0.0 });
    }
    Ok(out)
}

#[derive(Clone, Debug, PartialEq)]
pub struct Results {
    pub cell: String,
    pub arc: String,
    pub corner: Corner,
    pub rise_ps: Vec<f64>,
    pub fall_ps: Vec<f64>,
}

impl Results {
    /// The slower edge at each fanout.
    pub fn delay_ps(&self) -> Vec<f64> {
        self.rise_ps.iter().zip(&self.fall_ps).map(|(r, f)| r.max(*f)).collect()
    }

    /// Least-squares line through the slower edge's delays: intercept and slope per fanout, in ps.
    pub fn line(&self) -> (f64, f64) {
        line(&FANOUTS.map(|f| f as f64), &self.delay_ps())
    }
}

pub fn line(x: &[f64], y: &[f64]) -> (f64, f64) {
    let n = x.len() as f64;
    let (mean_x, mean_y) = (x.iter().sum::<f64>() / n, y.iter().sum::<f64>() / n);
    let covariance: f64 = x.iter().zip(y).map(|(a, b)| (a - mean_x) * (b - mean_y)).sum();
    let variance: f64 = x.iter().map(|a| (a - mean_x).powi(2)).sum();
    let slope = covariance / variance;
    (mean_y - slope * mean_x, slope)
}

/// The rising and falling delays of one deck; an output crossing before its cause fails.
pub fn edges(output: &str) -> Result<(f64, f64), String> {
    let figures = char::figures(output, &["rise_ps", "fall_ps"])?;
    let (rise, fall) = (figures["rise_ps"], figures["fall_ps"]);
    if !(rise > 0.0 && fall > 0.0) {
        return Err(format!("delays of {rise} and {fall} ps"));
    }
    Ok((rise, fall))
}

pub fn characterise(cell: &Cell, corner: &Corner, extracted: &Path, folder: &Path, pdk_root: &Path, threads: usize) -> Result<Results, String> {
    let path = PathBuf::from("char").join(cell.name).join("fanout.sp");
    let template = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    for netlist in cell.netlists {
        let file = extracted.join(format!("{netlist}.spice"));
        if !file.is_file() {
            return Err(format!("no extracted netlist {}; `slicecount lvs {netlist}` writes it", file.display()));
        }
    }
    let extracted = std::fs::canonicalize(extracted).map_err(|e| format!("{}: {e}", extracted.display()))?;
    let jobs = jobs(cell, corner, &template, &extracted, pdk_root).map_err(|e| format!("{}: {e}", path.display()))?;
    let spiceinit = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    if folder.exists() {
        std::fs::remove_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    let outputs = char::run(&jobs, folder, &spiceinit, threads)?;

    let (mut rise_ps, mut fall_ps, mut errors) = (Vec::new(), Vec::new(), Vec::new());
    for (job, output) in jobs.iter().zip(&outputs) {
        match edges(output) {
            Ok((rise, fall)) => {
                rise_ps.push(rise);
                fall_ps.push(fall);
            }
            Err(e) => errors.push(format!("deck {}: {e}", folder.join(&job.name).join("deck.sp").display())),
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }
    Ok(Results { cell: cell.name.into(), arc: cell.arc.into(), corner: corner.clone(), rise_ps, fall_ps })
}

pub fn to_json(results: &Results) -> String {
    let numbers = |values: &[f64]| Value::List(values.iter().map(|&x| Value::Number(char::rounded(x))).collect());
    let text = |s: &str| Value::Text(s.to_string());
    let (intercept, slope) = results.line();
    let corner = &results.corner;
    let value = Value::Object(vec![
        ("generator".into(), text(char::GENERATOR)),
        ("cell".into(), text(&results.cell)),
        ("arc".into(), text(&results.arc)),
        ("corner".into(), char::corner_json(corner)),
        ("fanout".into(), numbers(&FANOUTS.map(|f| f as f64))),
        ("rise_ps".into(), numbers(&results.rise_ps)),
        ("fall_ps".into(), numbers(&results.fall_ps)),
        ("delay_ps".into(), numbers(&results.delay_ps())),
        ("intercept_ps".into(), Value::Number(char::rounded(intercept))),
        ("slope_ps_per_fanout".into(), Value::Number(char::rounded(slope))),
    ]);
    json::write(&value)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn typ() -> Corner {
        Corner { name: "typ".into(), process: "tt".into(), vdd: 1.2, temp: 25.0, res: "typ".into(), cap: "typ".into(), hbt: "typ".into() }
    }

    #[test]
    fn a_deck_for_each_fanout_with_as_many_loads() {
        let template = "{{header}}\n{{netlists}}\nV {{vdd}} {{low}}\n{{loads}}\n";
        let jobs = jobs(&CELLS[0], &typ(), template, Path::new("/x"), Path::new("/pdk")).unwrap();
        assert_eq!(jobs.len(), FANOUTS.len());
        for (job, fanout) in jobs.iter().zip(FANOUTS) {
            assert_eq!(job.deck.matches("Xload").count(), fanout);
            assert!(job.deck.contains(".include \"/x/cml_bias.spice\""));
            assert!(job.deck.contains("V 1.2 9e-1"), "{}", job.deck);
        }
    }

    #[test]
    fn a_template_with_an_unknown_placeholder_fails() {
        assert!(jobs(&CELLS[0], &typ(), "{{fanout}}", Path::new("/x"), Path::new("/pdk")).is_err());
    }

    #[test]
    fn reads_both_edges() {
        assert_eq!(edges("result rise_ps = 46.5\nresult fall_ps = 44.1\n"), Ok((46.5, 44.1)));
    }

    #[test]
    fn missing_garbled_or_early_edges_fail() {
        for output in [
            "result rise_ps = 46.5\n",
            "result rise_ps = 46.5\nresult fall_ps = 4.4.1\n",
            "result rise_ps = nan\nresult fall_ps = 44.1\n",
            "result rise_ps = -3.0\nresult fall_ps = 44.1\n",
            "result rise_ps = 46.5\nresult fall_ps = 0\n",
        ] {
            assert!(edges(output).is_err(), "{output}");
        }
    }

    #[test]
    fn slower_edge_in_either_order() {
        let corner = typ();
        let results = Results { cell: "c".into(), arc: "a".into(), corner, rise_ps: vec![40.0, 52.0], fall_ps: vec![45.0, 50.0] };
        assert_eq!(results.delay_ps(), vec![45.0, 52.0]);
    }

    #[test]
    fn line_through_points_on_a_line() {
        let (intercept, slope) = line(&[1.0, 2.0, 4.0, 8.0], &[30.0, 35.0, 45.0, 65.0]);
        assert!((intercept - 25.0).abs() < 1e-9 && (slope - 5.0).abs() < 1e-9);
    }
}
