//! Liberty and Verilog with specify, written from the characterisation results.

use std::fmt::Write as _;

use crate::json::{self, Value};

/// The table entry that the Verilog specify delays take: 40 ps input transition and 12 fF, the
/// grid point nearest four sg13g2_inv_1 inputs.
pub const SPECIFY_SLEW: usize = 2;
pub const SPECIFY_LOAD: usize = 3;

#[derive(Clone, Debug, PartialEq)]
pub struct Characterised {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub thresholds_pct: [f64; 4],
    pub input: String,
    pub complement: String,
    pub output: String,
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
    pub rise_energy: Vec<Vec<f64>>,
    pub fall_energy: Vec<Vec<f64>>,
    /// Rise and fall capacitance of the true input, then of its complement, in pF.
    pub input_pf: [f64; 2],
    pub complement_pf: [f64; 2],
    /// Static power with the true input low, then high, in uW.
    pub static_uw: [f64; 2],
}

fn shaped(name: &str, table: Vec<Vec<f64>>, rows: usize, columns: usize) -> Result<Vec<Vec<f64>>, String> {
    if table.len() != rows || table.iter().any(|row| row.len() != columns) {
        return Err(format!("{name} is not {rows} by {columns}"));
    }
    Ok(table)
}

fn increasing(name: &str, index: &[f64]) -> Result<(), String> {
    if index.is_empty() || index[0] <= 0.0 || index.windows(2).any(|w| w[0] >= w[1]) {
        return Err(format!("{name} does not rise from above zero"));
    }
    Ok(())
}

/// Reads what `slicecount char` wrote for one corner.
pub fn read(text: &str) -> Result<Characterised, String> {
    let value = json::parse(text)?;
    let field = |name: &str| value.get(name);
    let generator = field("generator")?.text()?;
    if generator != crate::char::GENERATOR {
        return Err(format!("written by '{generator}', not by {}", crate::char::GENERATOR));
    }
    let corner = field("corner")?;
    let thresholds = field("thresholds_pct")?;
    let slews_ns = field("input_slew_ns")?.numbers()?;
    let loads_pf = field("load_pf")?.numbers()?;
    increasing("input_slew_ns", &slews_ns)?;
    increasing("load_pf", &loads_pf)?;
    let (rows, columns) = (slews_ns.len(), loads_pf.len());
    let table = |name: &str| -> Result<Vec<Vec<f64>>, String> {
        shaped(name, field(name).and_then(Value::table).map_err(|e| format!("{name}: {e}"))?, rows, columns)
    };
    let pair = |value: &Value| -> Result<[f64; 2], String> { Ok([value.get("rise")?.number()?, value.get("fall")?.number()?]) };
    let input = field("input")?.text()?.to_string();
    let complement = field("complement")?.text()?.to_string();
    let capacitance = field("capacitance_pf")?;
    let static_uw = field("static_uw")?;
    let read = Characterised {
        cell: field("cell")?.text()?.to_string(),
        corner: corner.get("name")?.text()?.to_string(),
        vdd: corner.get("vdd")?.number()?,
        temp: corner.get("temp")?.number()?,
        thresholds_pct: [
            thresholds.get("input")?.number()?,
            thresholds.get("output")?.number()?,
            thresholds.get("slew_lower")?.number()?,
            thresholds.get("slew_upper")?.number()?,
        ],
        output: field("output")?.text()?.to_string(),
        input_pf: pair(capacitance.get(&input)?)?,
        complement_pf: pair(capacitance.get(&complement)?)?,
        input,
        complement,
        cell_rise: table("cell_rise_ns")?,
        cell_fall: table("cell_fall_ns")?,
        rise_transition: table("rise_transition_ns")?,
        fall_transition: table("fall_transition_ns")?,
        rise_energy: table("rise_energy_pj")?,
        fall_energy: table("fall_energy_pj")?,
        static_uw: [static_uw.get("low")?.number()?, static_uw.get("high")?.number()?],
        slews_ns,
        loads_pf,
    };
    for (name, t) in [("cell_rise_ns", &read.cell_rise), ("cell_fall_ns", &read.cell_fall), ("rise_transition_ns", &read.rise_transition), ("fall_transition_ns", &read.fall_transition)] {
        if t.iter().flatten().any(|&x| x <= 0.0) {
            return Err(format!("{name} holds a value of zero or less"));
        }
    }
    Ok(read)
}

/// A value for Liberty with six significant digits, in plain decimals.
pub fn number(x: f64) -> String {
    if x == 0.0 {
        return "0".into();
    }
    let digits = (5 - x.abs().log10().floor() as i32).max(0) as usize;
    let text = format!("{x:.digits$}");
    let text = if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.') } else { &text };
    text.to_string()
}

fn list(values: &[f64]) -> String {
    values.iter().map(|&x| number(x)).collect::<Vec<_>>().join(", ")
}

fn write_table(out: &mut String, kind: &str, template: &str, table: &[Vec<f64>], indent: &str) {
    writeln!(out, "{indent}{kind} ({template}) {{").unwrap();
    writeln!(out, "{indent}  values ( \\").unwrap();
    for (n, row) in table.iter().enumerate() {
        let end = if n + 1 < table.len() { ", \\" } else { " \\" };
        writeln!(out, "{indent}    \"{}\"{end}", list(row)).unwrap();
    }
    writeln!(out, "{indent}  );\n{indent}}}").unwrap();
}

pub fn library_name(c: &Characterised) -> String {
    format!("{}_{}", c.cell, c.corner)
}

/// The whole library of one corner, in the kit's units (ns, pF, pJ, pW).
pub fn write_liberty(c: &Characterised, area_um2: f64, source: &str) -> String {
    let name = library_name(c);
    let [input, output, lower, upper] = c.thresholds_pct.map(number);
    let (rows, columns) = (c.slews_ns.len(), c.loads_pf.len());
    let delay = format!("delay_{rows}x{columns}");
    let energy = format!("energy_{rows}x{columns}");
    let mut out = String::new();
    let o = &mut out;
    writeln!(o, "/* generated by slicecount abstract {} from {source} */", c.cell).unwrap();
    writeln!(o, "library ({name}) {{").unwrap();
    writeln!(o, "  comment : \"generated by slicecount abstract from slicecount char runs on the extracted netlist\";").unwrap();
    for line in [
        "delay_model : table_lookup;",
        "capacitive_load_unit (1,pf);",
        "current_unit : \"1uA\";",
        "leakage_power_unit : \"1pW\";",
        "pulling_resistance_unit : \"1kohm\";",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
    ] {
        writeln!(o, "  {line}").unwrap();
    }
    writeln!(o, "  input_threshold_pct_fall : {input};\n  input_threshold_pct_rise : {input};").unwrap();
    writeln!(o, "  output_threshold_pct_fall : {output};\n  output_threshold_pct_rise : {output};").unwrap();
    writeln!(o, "  slew_lower_threshold_pct_fall : {lower};\n  slew_lower_threshold_pct_rise : {lower};").unwrap();
    writeln!(o, "  slew_upper_threshold_pct_fall : {upper};\n  slew_upper_threshold_pct_rise : {upper};").unwrap();
    writeln!(o, "  slew_derate_from_library : 1;").unwrap();
    writeln!(o, "  nom_process : 1;\n  nom_temperature : {};\n  nom_voltage : {};", number(c.temp), number(c.vdd)).unwrap();
    writeln!(o, "  operating_conditions ({name}) {{\n    process : 1;\n    temperature : {};\n    voltage : {};\n  }}", number(c.temp), number(c.vdd)).unwrap();
    writeln!(o, "  default_operating_conditions : {name};").unwrap();
    // power templates name the slew axis input_transition_time, and OpenSTA's power
    // analysis stops on any other name
    for (group, template, slew) in [
        ("lu_table_template", &delay, "input_net_transition"),
        ("power_lut_template", &energy, "input_transition_time"),
    ] {
        writeln!(o, "  {group} ({template}) {{").unwrap();
        writeln!(o, "    variable_1 : {slew};\n    variable_2 : total_output_net_capacitance;").unwrap();
        writeln!(o, "    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}", list(&c.slews_ns), list(&c.loads_pf)).unwrap();
    }

    let (a, a_n) = (&c.input, &c.complement);
    writeln!(o, "  cell ({}) {{", c.cell).unwrap();
    writeln!(o, "    area : {};", number(area_um2)).unwrap();
    // both input states are equally likely
    writeln!(o, "    cell_leakage_power : {};", number((c.static_uw[0] + c.static_uw[1]) / 2.0 * 1e6)).unwrap();
    for (when, uw) in [(format!("!{a}&{a_n}"), c.static_uw[0]), (format!("{a}&!{a_n}"), c.static_uw[1])] {
        writeln!(o, "    leakage_power () {{\n      when : \"{when}\";\n      value : {};\n    }}", number(uw * 1e6)).unwrap();
    }
    let max_slew = number(c.slews_ns[rows - 1]);
    for (pin, [rise, fall]) in [(a, c.input_pf), (a_n, c.complement_pf)] {
        writeln!(o, "    pin ({pin}) {{\n      direction : input;").unwrap();
        writeln!(o, "      capacitance : {};", number(rise.max(fall))).unwrap();
        writeln!(o, "      rise_capacitance : {};\n      fall_capacitance : {};", number(rise), number(fall)).unwrap();
        writeln!(o, "      max_transition : {max_slew};\n    }}").unwrap();
    }
    writeln!(o, "    pin ({}) {{\n      direction : output;\n      function : \"{a}\";", c.output).unwrap();
    writeln!(o, "      max_capacitance : {};", number(c.loads_pf[columns - 1])).unwrap();
    writeln!(o, "      timing () {{\n        related_pin : \"{a}\";\n        timing_sense : positive_unate;\n        timing_type : combinational;").unwrap();
    let indent = "        ";
    write_table(o, "cell_rise", &delay, &c.cell_rise, indent);
    write_table(o, "rise_transition", &delay, &c.rise_transition, indent);
    write_table(o, "cell_fall", &delay, &c.cell_fall, indent);
    write_table(o, "fall_transition", &delay, &c.fall_transition, indent);
    writeln!(o, "      }}\n      internal_power () {{\n        related_pin : \"{a}\";").unwrap();
    write_table(o, "rise_power", &energy, &c.rise_energy, indent);
    write_table(o, "fall_power", &energy, &c.fall_energy, indent);
    writeln!(o, "      }}\n    }}\n  }}\n}}").unwrap();
    out
}

/// The hand-written model with a specify block whose delays are the Liberty's cell_rise and
/// cell_fall at SPECIFY_SLEW and SPECIFY_LOAD, as min:typ:max with typ from the typical corner
/// and max from the slow one.
pub fn write_verilog(model: &str, model_path: &str, typical: &Characterised, slow: &Characterised) -> Result<String, String> {
    let end = model.rfind("endmodule").ok_or_else(|| format!("{model_path} has no endmodule"))?;
    if model.contains("specify") {
        return Err(format!("{model_path} has a specify block of its own"));
    }
    let at = |table: &Vec<Vec<f64>>| number(table[SPECIFY_SLEW][SPECIFY_LOAD]);
    for c in [typical, slow] {
        if c.slews_ns.len() <= SPECIFY_SLEW || c.loads_pf.len() <= SPECIFY_LOAD {
            return Err(format!("{} at {} has no table entry ({SPECIFY_SLEW}, {SPECIFY_LOAD})", c.cell, c.corner));
        }
    }
    let triple = |t: &Characterised, s: &Characterised, pick: fn(&Characterised) -> &Vec<Vec<f64>>| {
        format!("{typ}:{typ}:{max}", typ = at(pick(t)), max = at(pick(s)))
    };
    let mut out = String::new();
    writeln!(
        out,
        "// generated by slicecount abstract {} from {model_path}, with cell_rise and cell_fall of the\n\
         // {} and {} Liberty at {} ns input transition and {} pF load as typ:typ:max",
        typical.cell,
        library_name(typical),
        library_name(slow),
        number(typical.slews_ns[SPECIFY_SLEW]),
        number(typical.loads_pf[SPECIFY_LOAD]),
    )
    .unwrap();
    writeln!(out, "`timescale 1ns/1ps").unwrap();
    out.push_str(&model[..end]);
    writeln!(out, "  specify").unwrap();
    writeln!(
        out,
        "    ({} => {}) = ({}, {});",
        typical.input,
        typical.output,
        triple(typical, slow, |c| &c.cell_rise),
        triple(typical, slow, |c| &c.cell_fall)
    )
    .unwrap();
    writeln!(out, "  endspecify").unwrap();
    out.push_str(&model[end..]);
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn case(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases").join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    }

    /// The values of the first Liberty table of that kind.
    fn read_table(liberty: &str, kind: &str) -> Result<Vec<Vec<f64>>, String> {
        let start = liberty.find(&format!("{kind} (")).ok_or_else(|| format!("no {kind} table"))?;
        let body = &liberty[start..];
        let values = body.find("values (").ok_or_else(|| format!("{kind} has no values"))?;
        let body = &body[values + "values (".len()..];
        let end = body.find(");").ok_or_else(|| format!("{kind}: values are not closed"))?;
        body[..end]
            .split('"')
            .skip(1)
            .step_by(2)
            .map(|row| row.split(',').map(|x| x.trim().parse::<f64>().map_err(|_| format!("{kind}: bad value '{}'", x.trim()))).collect())
            .collect()
    }

    #[test]
    fn numbers_in_plain_decimals() {
        assert_eq!(number(0.172287), "0.172287");
        assert_eq!(number(0.0042259), "0.0042259");
        assert_eq!(number(140960000.0), "140960000");
        assert_eq!(number(25.0), "25");
        assert_eq!(number(0.0180001234), "0.0180001");
    }

    #[test]
    fn table_reads_back() {
        let c = read(&case("char_typ.json")).unwrap();
        let text = write_liberty(&c, 7.5, "tests/cases/char_typ.json");
        assert!(text.starts_with("/* generated by slicecount abstract cml2cmos"));
        for (kind, table) in [("cell_rise", &c.cell_rise), ("fall_transition", &c.fall_transition), ("fall_power", &c.fall_energy)] {
            assert_eq!(&read_table(&text, kind).unwrap(), table, "{kind}");
        }
        assert!(text.contains("index_1 (\"0.01, 0.02, 0.04, 0.08, 0.16, 0.32\");"));
        assert!(text.contains("area : 7.5;"));
        assert!(text.contains("nom_voltage : 1.2;"));
        assert!(text.contains("      capacitance : 0.0042259;"));
        assert!(text.contains("when : \"A&!A_N\";\n      value : 102729000;"));
        assert!(text.contains("cell_leakage_power : 121844500;"));
        assert_eq!(text.matches('{').count(), text.matches('}').count());
    }

    #[test]
    fn templates_name_their_own_slew_axis() {
        let c = read(&case("char_typ.json")).unwrap();
        let text = write_liberty(&c, 7.5, "tests/cases/char_typ.json");
        let delay = text.find("lu_table_template (").unwrap();
        let energy = text.find("power_lut_template (").unwrap();
        assert!(text[delay..energy].contains("variable_1 : input_net_transition;"));
        assert!(text[energy..].contains("variable_1 : input_transition_time;"));
        assert!(!text[energy..].contains("input_net_transition"));
    }

    #[test]
    fn capacitance_is_the_greater_edge() {
        let mut c = read(&case("char_typ.json")).unwrap();
        c.complement_pf = [0.003, 0.002];
        assert!(write_liberty(&c, 1.0, "x").contains("pin (A_N) {\n      direction : input;\n      capacitance : 0.003;"));
        c.complement_pf = [0.002, 0.003];
        assert!(write_liberty(&c, 1.0, "x").contains("pin (A_N) {\n      direction : input;\n      capacitance : 0.003;"));
    }

    #[test]
    fn refuses_broken_results() {
        let good = case("char_typ.json");
        assert!(read(&good).is_ok());
        assert!(read(&good[..good.len() / 2]).is_err());
        assert!(read(&case("char_typ_short_row.json")).unwrap_err().contains("cell_fall_ns"));
        assert!(read(&case("char_typ_no_static.json")).unwrap_err().contains("static_uw"));
        assert!(read(&good.replace("\"slicecount char\"", "\"other\"")).unwrap_err().contains("other"));
        assert!(read(&good.replace("[0.001, 0.003,", "[0.003, 0.001,")).unwrap_err().contains("load_pf"));
        assert!(read_table("cell_rise (t) { values ( \"1, x\" ); }", "cell_rise").is_err());
    }

    #[test]
    fn specify_takes_the_stated_entry() {
        let typical = read(&case("char_typ.json")).unwrap();
        let mut slow = typical.clone();
        slow.corner = "slow".into();
        slow.cell_rise[SPECIFY_SLEW][SPECIFY_LOAD] = 0.3;
        slow.cell_fall[SPECIFY_SLEW][SPECIFY_LOAD] = 0.28;
        let model = "module cml2cmos (A, A_N, Y);\n  input A;\n  assign Y = A;\nendmodule\n";
        let text = write_verilog(model, "cells/cml2cmos.v", &typical, &slow).unwrap();
        let rise = number(typical.cell_rise[SPECIFY_SLEW][SPECIFY_LOAD]);
        let fall = number(typical.cell_fall[SPECIFY_SLEW][SPECIFY_LOAD]);
        assert!(text.contains(&format!("(A => Y) = ({rise}:{rise}:0.3, {fall}:{fall}:0.28);\n  endspecify\nendmodule\n")), "{text}");
        assert!(text.starts_with("// generated by slicecount abstract cml2cmos"));
        assert!(write_verilog("module x;\n", "x.v", &typical, &slow).is_err());
    }
}
