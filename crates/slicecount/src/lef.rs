//! LEF abstracts and the polygon manifest, both read off the drawn layout.

use std::fmt::Write as _;

use geom::{layer_summary, Cell, Layer, Library, Rect};

use crate::layers::{self, PR_BOUNDARY};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Use {
    Signal,
    Analog,
    Power,
    Ground,
}

#[derive(Clone, Debug)]
pub struct Port {
    pub name: &'static str,
    pub direction: Direction,
    pub usage: Use,
}

pub const fn port(name: &'static str, direction: Direction, usage: Use) -> Port {
    Port { name, direction, usage }
}

const METALS: [(u16, &str); 4] = [(8, "Metal1"), (10, "Metal2"), (30, "Metal3"), (50, "Metal4")];
const PIN_DATATYPE: u16 = 2;
const DRAWING: u16 = 0;

fn um(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".to_string() } else { text.to_string() }
}

fn rect_line(rect: &Rect) -> String {
    format!("        RECT {} {} {} {} ;\n", um(rect.x0), um(rect.y0), um(rect.x1), um(rect.y1))
}

/// The boundary on prBoundary, which is the tile's extent.
pub fn boundary(shapes: &[(Layer, Rect)]) -> Result<Rect, String> {
    let boxes: Vec<&Rect> = shapes.iter().filter(|s| s.0 == PR_BOUNDARY).map(|s| &s.1).collect();
    match boxes.as_slice() {
        [one] => Ok(**one),
        [] => Err("no prBoundary shape".into()),
        _ => Err("more than one prBoundary shape".into()),
    }
}

/// A pin shape belongs to the label that lies on it, on the text layer of the same metal.
fn pin_shapes(cell: &Cell, library: &Library) -> Result<Vec<(String, Layer, Rect)>, String> {
    let shapes = cell.flat_shapes(library);
    let labels = cell.flat_labels(library);
    let mut pins = Vec::new();
    for (layer, rect) in shapes.iter().filter(|s| s.0.datatype == PIN_DATATYPE) {
        let owners: Vec<&str> = labels
            .iter()
            .filter(|l| l.layer.number == layer.number && rect.x0 <= l.x && l.x <= rect.x1 && rect.y0 <= l.y && l.y <= rect.y1)
            .map(|l| l.text.as_str())
            .collect();
        match owners.as_slice() {
            [one] => pins.push((one.to_string(), Layer::new(layer.number, DRAWING), *rect)),
            [] => return Err(format!("pin shape on {layer} at {rect:?} has no label")),
            _ => return Err(format!("pin shape on {layer} at {rect:?} has labels {owners:?}")),
        }
    }
    Ok(pins)
}

pub fn write_lef(cell: &Cell, library: &Library, ports: &[Port]) -> Result<String, String> {
    let shapes = cell.flat_shapes(library);
    let size = boundary(&shapes)?;
    let pins = pin_shapes(cell, library)?;

    let mut out = String::new();
    writeln!(out, "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n").unwrap();
    writeln!(out, "MACRO {}", cell.name).unwrap();
    writeln!(out, "  CLASS BLOCK ;\n  ORIGIN {} {} ;", um(-size.x0), um(-size.y0)).unwrap();
    writeln!(out, "  FOREIGN {} 0 0 ;\n  SIZE {} BY {} ;\n  SYMMETRY X ;", cell.name, um(size.width()), um(size.height()))
        .unwrap();

    for port in ports {
        let mine: Vec<&(String, Layer, Rect)> = pins.iter().filter(|p| p.0 == port.name).collect();
        if mine.is_empty() {
            return Err(format!("{} has no pin shape for port {}", cell.name, port.name));
        }
        let direction = match port.direction {
            Direction::Input => "INPUT",
            Direction::Output => "OUTPUT",
            Direction::Inout => "INOUT",
        };
        let usage = match port.usage {
            Use::Signal => "SIGNAL",
            Use::Analog => "ANALOG",
            Use::Power => "POWER",
            Use::Ground => "GROUND",
        };
        writeln!(out, "  PIN {}\n    DIRECTION {direction} ;\n    USE {usage} ;", port.name).unwrap();
        if matches!(port.usage, Use::Power | Use::Ground) {
            writeln!(out, "    SHAPE ABUTMENT ;").unwrap();
        }
        writeln!(out, "    PORT").unwrap();
        for (number, name) in METALS {
            let rects: Vec<&Rect> = mine.iter().filter(|p| p.1.number == number).map(|p| &p.2).collect();
            if !rects.is_empty() {
                writeln!(out, "      LAYER {name} ;").unwrap();
                rects.iter().for_each(|r| out.push_str(&rect_line(r)));
            }
        }
        writeln!(out, "    END\n  END {}", port.name).unwrap();
    }
    if let Some(extra) = pins.iter().find(|p| !ports.iter().any(|port| port.name == p.0)) {
        return Err(format!("{} has a pin {} that is not a port", cell.name, extra.0));
    }

    writeln!(out, "  OBS").unwrap();
    for (number, name) in METALS {
        let covered: Vec<Rect> = pins.iter().filter(|p| p.1.number == number).map(|p| p.2).collect();
        let mut rects: Vec<Rect> = shapes
            .iter()
            .filter(|s| s.0 == Layer::new(number, DRAWING) && !covered.contains(&s.1))
            .map(|s| s.1)
            .collect();
        rects.sort();
        rects.dedup();
        if !rects.is_empty() {
            writeln!(out, "    LAYER {name} ;").unwrap();
            rects.iter().for_each(|r| out.push_str(&rect_line(r)));
        }
    }
    writeln!(out, "  END\nEND {}\n\nEND LIBRARY", cell.name).unwrap();
    Ok(out)
}

/// Polygon count and bounding box per layer, in um, as JSON.
pub fn manifest(cell: &Cell, library: &Library) -> String {
    let shapes = cell.flat_shapes(library);
    let mut out = format!("{{\n  \"cell\": \"{}\",\n  \"layers\": {{\n", cell.name);
    let summary = layer_summary(&shapes);
    let rows: Vec<String> = summary
        .iter()
        .map(|(layer, (count, bbox))| {
            format!(
                "    \"{}\": {{\"name\": \"{}\", \"count\": {}, \"bbox\": [{}, {}, {}, {}]}}",
                layer,
                layers::name(*layer),
                count,
                um(bbox.x0),
                um(bbox.y0),
                um(bbox.x1),
                um(bbox.y1)
            )
        })
        .collect();
    out.push_str(&rows.join(",\n"));
    out.push_str("\n  },\n");
    out.push_str(&format!("  \"labels\": {}\n}}\n", cell.flat_labels(library).len()));
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layers::*;

    fn little() -> (Cell, Library) {
        let mut cell = Cell::new("little");
        cell.rect(PR_BOUNDARY, Rect::new(0, 0, 960, 7560));
        cell.rect(METAL1, Rect::new(0, 0, 960, 500));
        cell.rect(METAL1_PIN, Rect::new(0, 0, 960, 500));
        cell.label(METAL1_TEXT, 480, 250, "VSS");
        cell.rect(METAL2, Rect::new(140, 1000, 340, 3000));
        cell.rect(METAL2_PIN, Rect::new(140, 1000, 340, 3000));
        cell.label(METAL2_TEXT, 240, 2000, "A");
        cell.rect(METAL1, Rect::new(100, 900, 400, 1100));
        (cell, Library::new("t"))
    }

    #[test]
    fn pins_and_obstructions() {
        let (cell, library) = little();
        let ports = [port("A", Direction::Input, Use::Signal), port("VSS", Direction::Inout, Use::Ground)];
        let lef = write_lef(&cell, &library, &ports).unwrap();
        assert!(lef.contains("SIZE 0.96 BY 7.56 ;"));
        assert!(lef.contains("  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal2 ;\n        RECT 0.14 1 0.34 3 ;"));
        assert!(lef.contains("USE GROUND ;\n    SHAPE ABUTMENT ;"));
        let obs = &lef[lef.find("OBS").unwrap()..];
        assert!(obs.contains("RECT 0.1 0.9 0.4 1.1 ;"));
        assert!(!obs.contains("RECT 0 0 0.96 0.5 ;"));
    }

    #[test]
    fn missing_port_shape_fails() {
        let (cell, library) = little();
        let ports = [port("B", Direction::Input, Use::Signal)];
        assert!(write_lef(&cell, &library, &ports).unwrap_err().contains("port B"));
    }

    #[test]
    fn unlabelled_pin_fails() {
        let (mut cell, library) = little();
        cell.rect(METAL2_PIN, Rect::new(620, 1000, 820, 3000));
        let ports = [port("A", Direction::Input, Use::Signal), port("VSS", Direction::Inout, Use::Ground)];
        assert!(write_lef(&cell, &library, &ports).unwrap_err().contains("no label"));
    }

    #[test]
    fn no_boundary_fails() {
        let (mut cell, library) = little();
        cell.shapes.retain(|s| s.0 != PR_BOUNDARY);
        assert!(write_lef(&cell, &library, &[]).is_err());
    }

    #[test]
    fn manifest_lists_layers() {
        let (cell, library) = little();
        let text = manifest(&cell, &library);
        assert!(text.contains("\"8/0\": {\"name\": \"Metal1\", \"count\": 2, \"bbox\": [0, 0, 0.96, 1.1]}"));
        assert!(text.contains("\"labels\": 2"));
    }
}
