mod cells;
mod char;
mod datasheet;
mod devices;
mod fanout;
mod json;
mod layers;
mod lef;
mod liberty;
mod rails;
mod route;
mod rules;
mod slice;

use std::path::{Path, PathBuf};
use std::process::{Command, ExitCode};

use clap::{Parser, Subcommand};

const LIMITS: &str = "signoff/cml.limits.toml";

#[derive(Parser)]
#[command(name = "slicecount", about = "MCML cells for IHP SG13G2: layout, extraction and abstracts")]
struct Cli {
    #[command(subcommand)]
    command: Action,
}

#[derive(Subcommand)]
enum Action {
    /// Write build/gds/NAME.gds and its manifest
    Cell {
        name: String,
        #[arg(long, default_value = "build/gds")]
        out: PathBuf,
    },
    /// Match layout and schematic through `signoff extract`, writing build/extracted/NAME.spice
    Lvs {
        name: String,
        #[arg(long, default_value = "signoff/cml.toml")]
        config: PathBuf,
    },
    /// Write the LEF abstract of a cell into build/lef, and where it has char results, its
    /// Liberty into build/lib and its Verilog with specify into build/verilog
    Abstract {
        name: String,
        #[arg(long, default_value = "build/lef")]
        out: PathBuf,
        #[arg(long, default_value = "build/lib")]
        lib_out: PathBuf,
        #[arg(long, default_value = "build/verilog")]
        verilog_out: PathBuf,
    },
    /// Characterise a cell on its extracted netlist, writing build/char/NAME/CORNER.json
    Char {
        name: String,
        #[arg(long = "corner", required = true)]
        corners: Vec<String>,
        /// ngspice runs at once (default: one per core)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Write the data sheet from the sign-off run, the char results and the kit's Liberty
    Datasheet {
        #[arg(long, default_value = "doc/datasheet.rst")]
        out: PathBuf,
        #[arg(long, default_value = "build/signoff/cml")]
        signoff: PathBuf,
    },
    /// Sum the tail currents on every segment of a rail description and fail past the limit
    Rails { description: PathBuf },
    /// List the cells this build can draw
    List,
    /// Print the rule table the generators draw from
    Rules,
}

fn design_of(name: &str) -> Result<cells::Design, String> {
    cells::build(name).ok_or_else(|| format!("unknown cell '{name}'; the cells are: {}", cells::NAMES.join(", ")))
}

fn write(path: &Path, bytes: &[u8]) -> Result<(), String> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    std::fs::write(path, bytes).map_err(|e| format!("{}: {e}", path.display()))
}

fn cell(name: &str, out: &Path) -> Result<(), String> {
    let library = design_of(name)?.library();
    let mut bytes = Vec::new();
    library.write_gds(&mut bytes).map_err(|e| e.to_string())?;
    write(&out.join(format!("{name}.gds")), &bytes)?;
    let top = library.cell(name).expect("the cell just built");
    write(&out.join(format!("{name}.manifest.json")), lef::manifest(top, &library).as_bytes())
}

fn abstract_view(name: &str, out: &Path, lib_out: &Path, verilog_out: &Path) -> Result<(), String> {
    let design = design_of(name)?;
    let library = design.library();
    let top = library.cell(name).expect("the cell just built");
    let text = lef::write_lef(top, &library, &design.ports, design.site)?;
    write(&out.join(format!("{name}.lef")), text.as_bytes())?;
    let size = lef::boundary(&top.shapes)?;
    let area_um2 = size.width() as f64 * size.height() as f64 * 1e-6;
    timing_views(name, area_um2, lib_out, verilog_out)
}

/// Liberty for every locked corner and Verilog with specify, where the cell has char results.
fn timing_views(name: &str, area_um2: f64, lib_out: &Path, verilog_out: &Path) -> Result<(), String> {
    // the MCML cells' char results are delays against load, which no Liberty takes
    if char::cell(name).is_err() {
        return Ok(());
    }
    let limits = Path::new(LIMITS);
    let text = std::fs::read_to_string(limits).map_err(|e| format!("{}: {e}", limits.display()))?;
    let corners = char::corners(&text).map_err(|e| format!("{}: {e}", limits.display()))?;
    let results: Vec<PathBuf> = corners.iter().map(|c| char_paths(name, &c.name).1).collect();
    let found = results.iter().filter(|p| p.is_file()).count();
    if found == 0 {
        return Ok(());
    }
    if found < results.len() {
        let missing: Vec<String> = results.iter().filter(|p| !p.is_file()).map(|p| p.display().to_string()).collect();
        return Err(format!("{name} has char results for some corners only; missing {}", missing.join(", ")));
    }

    let mut read = Vec::new();
    for (corner, path) in corners.iter().zip(&results) {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        let c = liberty::read(&text).map_err(|e| format!("{}: {e}", path.display()))?;
        if c.cell != name || c.corner != corner.name || c.vdd != corner.vdd || c.temp != corner.temp {
            return Err(format!("{}: results of {} at {} ({} V, {} C), not of {name} at {}", path.display(), c.cell, c.corner, c.vdd, c.temp, corner.name));
        }
        let lib = lib_out.join(format!("{}.lib", liberty::library_name(&c)));
        write(&lib, liberty::write_liberty(&c, area_um2, &path.display().to_string()).as_bytes())?;
        read.push(c);
    }

    let typical = corners.iter().position(|c| c.process == "tt").ok_or("no typical (tt) corner for the specify delays")?;
    let slow = corners.iter().position(|c| c.process == "ss").ok_or("no slow (ss) corner for the specify delays")?;
    let model_path = format!("cells/{name}.v");
    let model = std::fs::read_to_string(&model_path).map_err(|e| format!("{model_path}: {e}"))?;
    let verilog = liberty::write_verilog(&model, &model_path, &read[typical], &read[slow])?;
    write(&verilog_out.join(format!("{name}.v")), verilog.as_bytes())
}

fn on_path(tool: &str) -> bool {
    std::env::var_os("PATH")
        .map(|paths| std::env::split_paths(&paths).any(|dir| dir.join(tool).is_file()))
        .unwrap_or(false)
}

fn lvs(name: &str, config: &Path) -> Result<(), String> {
    design_of(name)?;
    let schematic = PathBuf::from(format!("cells/{name}.spice"));
    if !schematic.is_file() {
        return Err(format!("no schematic {} for {name}", schematic.display()));
    }
    if !config.is_file() {
        return Err(format!("no signoff configuration {}", config.display()));
    }
    if !on_path("signoff") {
        return Err("the signoff command is not on PATH".into());
    }
    cell(name, Path::new("build/gds"))?;
    let extracted = PathBuf::from(format!("build/extracted/{name}.spice"));
    let _ = std::fs::remove_file(&extracted);
    let status = Command::new("signoff")
        .arg("extract")
        .arg(config)
        .arg(name)
        .status()
        .map_err(|e| format!("signoff extract: {e}"))?;
    if !status.success() {
        return Err(format!("signoff extract {name}: layout and schematic do not match ({status})"));
    }
    if !extracted.is_file() {
        return Err(format!("signoff extract {name} wrote no {}", extracted.display()));
    }
    println!("{name}: layout matches cells/{name}.spice, netlist in {}", extracted.display());
    Ok(())
}

/// What every characterisation needs: the wanted corners of the locked file, the kit and ngspice,
/// and the count of runs at once.
struct Setup {
    corners: Vec<char::Corner>,
    pdk_root: PathBuf,
    threads: usize,
}

fn setup(wanted: &[String], jobs: Option<usize>) -> Result<Setup, String> {
    let limits = Path::new(LIMITS);
    let text = std::fs::read_to_string(limits).map_err(|e| format!("{}: {e}", limits.display()))?;
    let all = char::corners(&text).map_err(|e| format!("{}: {e}", limits.display()))?;
    let mut corners = Vec::new();
    for wanted in wanted {
        let corner = all.iter().find(|c| &c.name == wanted).ok_or_else(|| {
            let names: Vec<&str> = all.iter().map(|c| c.name.as_str()).collect();
            format!("no corner '{wanted}' in {}; it has {}", limits.display(), names.join(", "))
        })?;
        corners.push(corner.clone());
    }
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from).ok_or("PDK_ROOT is not set")?;
    if !on_path("ngspice") {
        return Err("ngspice is not on PATH".into());
    }
    let threads = jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()));
    Ok(Setup { corners, pdk_root, threads })
}

/// A corner's run folder and its results under build/char.
fn char_paths(name: &str, corner: &str) -> (PathBuf, PathBuf) {
    let folder = PathBuf::from(format!("build/char/{name}/{corner}"));
    let json = PathBuf::from(format!("build/char/{name}/{corner}.json"));
    (folder, json)
}

fn characterise(name: &str, wanted: &[String], jobs: Option<usize>) -> Result<(), String> {
    if let Some(cell) = fanout::cell(name) {
        return characterise_fanout(cell, wanted, jobs);
    }
    let cell = char::cell(name).map_err(|e| {
        let fanout: Vec<&str> = fanout::CELLS.iter().map(|c| c.name).collect();
        format!("{e}, and for delay against load: {}", fanout.join(", "))
    })?;
    let netlist = PathBuf::from(format!("build/extracted/{name}.spice"));
    if !netlist.is_file() {
        return Err(format!("no extracted netlist {}; `slicecount lvs {name}` writes it", netlist.display()));
    }
    let Setup { corners, pdk_root, threads } = setup(wanted, jobs)?;
    for corner in &corners {
        let (folder, json) = char_paths(name, &corner.name);
        let _ = std::fs::remove_file(&json);
        let started = std::time::Instant::now();
        let results = char::characterise(cell, corner, &netlist, &folder, &pdk_root, threads)?;
        char::write_results(&results, cell, &json)?;
        println!("{name} at {}: {} in {:.1} s, {threads} runs at once", corner.name, json.display(), started.elapsed().as_secs_f64());
    }
    Ok(())
}

fn characterise_fanout(cell: &fanout::Cell, wanted: &[String], jobs: Option<usize>) -> Result<(), String> {
    let name = cell.name;
    let Setup { corners, pdk_root, threads } = setup(wanted, jobs)?;
    for corner in &corners {
        let (folder, json) = char_paths(name, &corner.name);
        let _ = std::fs::remove_file(&json);
        let started = std::time::Instant::now();
        let results = fanout::characterise(cell, corner, Path::new("build/extracted"), &folder, &pdk_root, threads)?;
        write(&json, fanout::to_json(&results).as_bytes())?;
        let (intercept, slope) = results.line();
        println!(
            "{name} at {}: {} in {:.1} s, {intercept:.1} ps + {slope:.2} ps per fanout",
            corner.name,
            json.display(),
            started.elapsed().as_secs_f64()
        );
    }
    Ok(())
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))
}

fn write_datasheet(out: &Path, signoff: &Path) -> Result<(), String> {
    let values = datasheet::read_values(&read(&signoff.join("spec/values.csv"))?)?;
    let report = datasheet::read_report(&read(&signoff.join("report.json"))?)?;
    let limits = Path::new(LIMITS);
    let corners = char::corners(&read(limits)?).map_err(|e| format!("{}: {e}", limits.display()))?;
    let vdd = corners.iter().map(|c| (c.name.clone(), c.vdd)).collect();
    let mut fanouts = std::collections::BTreeMap::new();
    for cell in datasheet::fanout_cells() {
        for corner in datasheet::CORNERS {
            let (_, path) = char_paths(cell, corner);
            let results = datasheet::read_fanout(&read(&path)?, cell, corner).map_err(|e| format!("{}: {e}", path.display()))?;
            fanouts.insert((cell.to_string(), corner.to_string()), results);
        }
    }
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from).ok_or("PDK_ROOT is not set")?;
    let mut kit = std::collections::BTreeMap::new();
    for (corner, file) in datasheet::KIT_LIBERTY {
        kit.insert(corner.to_string(), read(&pdk_root.join(file))?);
    }
    let run = read(&signoff.join("tree.txt"))?;
    let inputs = datasheet::Inputs { values, report, fanouts, kit, vdd, run };
    let (text, plots) = datasheet::page(&inputs)?;
    let folder = out.parent().unwrap_or(Path::new("."));
    for (name, svg) in plots {
        write(&folder.join(name), svg.as_bytes())?;
    }
    write(out, text.as_bytes())?;
    println!("wrote {}", out.display());
    Ok(())
}

fn rail_check(path: &Path) -> Result<(), String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let rail = rails::parse(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    for segment in rails::segments(&rail)? {
        let at = |x: Option<i64>| x.map_or("end".to_string(), |x| format!("{:.3}", x as f64 / 1000.0));
        println!(
            "{} {} to {} um: {:.1} uA of {:.1} uA",
            rail.name,
            at(segment.from_nm),
            at(segment.to_nm),
            segment.current_ua,
            segment.limit_ua
        );
    }
    let worst = rails::check(&rail)?;
    println!("{}: worst segment at {:.0}% of its limit", rail.name, 100.0 * worst.current_ua / worst.limit_ua);
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Action::Cell { name, out } => cell(name, out),
        Action::Lvs { name, config } => lvs(name, config),
        Action::Abstract { name, out, lib_out, verilog_out } => abstract_view(name, out, lib_out, verilog_out),
        Action::Char { name, corners, jobs } => characterise(name, corners, *jobs),
        Action::Datasheet { out, signoff } => write_datasheet(out, signoff),
        Action::Rails { description } => rail_check(description),
        Action::Rules => {
            for rule in rules::TABLE {
                println!("{:<10} {:>8} {}", rule.name, rule.value, rule.what);
            }
            Ok(())
        }
        Action::List => {
            println!("{}", cells::NAMES.join(" "));
            Ok(())
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("slicecount: {message}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    /// Modules lowest first, each with its sources; a module imports only those of a lower rank.
    const LAYERS: &[(usize, &str, &str)] = &[
        (0, "rules", include_str!("rules.rs")),
        (0, "layers", include_str!("layers.rs")),
        (1, "devices", include_str!("devices.rs")),
        (2, "slice", include_str!("slice.rs")),
        (3, "route", include_str!("route.rs")),
        (4, "lef", include_str!("lef.rs")),
        (4, "rails", include_str!("rails.rs")),
        (0, "json", include_str!("json.rs")),
        (1, "char", include_str!("char.rs")),
        (2, "fanout", include_str!("fanout.rs")),
        (6, "datasheet", include_str!("datasheet.rs")),
        (2, "liberty", include_str!("liberty.rs")),
        (5, "cells", include_str!("cells/mod.rs")),
        (5, "cells", include_str!("cells/bias.rs")),
        (5, "cells", include_str!("cells/buf.rs")),
        (5, "cells", include_str!("cells/c2c.rs")),
        (5, "cells", include_str!("cells/dff.rs")),
        (5, "cells", include_str!("cells/latch.rs")),
    ];

    /// First path segment after every `crate::`, in use lines and inline paths alike.
    fn imports(source: &str) -> Vec<&str> {
        let mut out = Vec::new();
        for (at, _) in source.match_indices("crate::") {
            let rest = &source[at + "crate::".len()..];
            let group = match rest.strip_prefix('{') {
                Some(inner) => inner[..inner.find('}').unwrap_or(inner.len())].split(',').collect(),
                None => vec![rest],
            };
            for item in group {
                let item = item.trim_start();
                let end = item.find(|c: char| !(c.is_alphanumeric() || c == '_')).unwrap_or(item.len());
                if end > 0 {
                    out.push(&item[..end]);
                }
            }
        }
        out
    }

    #[test]
    fn imports_run_downward() {
        let rank = |name: &str| LAYERS.iter().find(|l| l.1 == name).map(|l| l.0);
        for &(level, module, source) in LAYERS {
            for target in imports(source) {
                let Some(below) = rank(target) else { panic!("{module} imports {target}, which has no rank") };
                assert!(target == module || below < level, "{module} imports {target} from its own rank or above");
            }
        }
        let sample = "use crate::{slice::m3_y, rules::*};\nlet x = crate::route::GATE_REACH;";
        assert_eq!(imports(sample), ["slice", "rules", "route"]);
    }
}
