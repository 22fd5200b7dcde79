//! Every cell this build draws.

use geom::{Cell, Library, Rect};

use crate::layers::{METAL2_PIN, METAL2_TEXT};
use crate::lef::Port;

pub mod bias;
pub mod buf;
pub mod c2c;
pub mod dff;
pub mod latch;

pub struct Design {
    pub cell: Cell,
    /// The cells that `cell` places, which its library holds beside it.
    pub placed: Vec<Cell>,
    pub ports: Vec<Port>,
    /// The row site of a cell that sits in standard-cell rows; blocks have none.
    pub site: Option<&'static str>,
}

impl Design {
    pub fn library(&self) -> Library {
        let mut library = Library::new("slicecount");
        for cell in self.placed.iter().chain([&self.cell]) {
            library.add(cell.clone());
        }
        library
    }
}

/// The Metal2 pin shape of `port` in `cell`, the one its label lies on.
pub fn pin_shape(cell: &Cell, port: &str) -> Rect {
    let label = cell
        .labels
        .iter()
        .find(|l| l.layer == METAL2_TEXT && l.text == port)
        .unwrap_or_else(|| panic!("{} has no Metal2 label {port}", cell.name));
    cell.shapes
        .iter()
        .find(|s| s.0 == METAL2_PIN && s.1.x0 <= label.x && label.x <= s.1.x1 && s.1.y0 <= label.y && label.y <= s.1.y1)
        .unwrap_or_else(|| panic!("{} has no Metal2 pin shape under its label {port}", cell.name))
        .1
}

pub const NAMES: &[&str] = &["cml_bias", "cml_buf_x1", "cml_clkbuf", "cml_latch", "cml_dff", "cml2cmos"];

pub fn build(name: &str) -> Option<Design> {
    match name {
        "cml_bias" => {
            let buffer = buf::layout("cml_buf_x1", &buf::X1);
            Some(Design { cell: bias::layout(name, &buffer), placed: vec![buffer], ports: bias::ports(), site: None })
        }
        "cml_buf_x1" => {
            Some(Design { cell: buf::layout(name, &buf::X1), placed: Vec::new(), ports: buf::ports(), site: None })
        }
        "cml_clkbuf" => {
            Some(Design { cell: buf::layout(name, &buf::CLOCK), placed: Vec::new(), ports: buf::ports(), site: None })
        }
        "cml_latch" => Some(Design { cell: latch::layout(name), placed: Vec::new(), ports: latch::ports(), site: None }),
        "cml_dff" => {
            let clock = buf::layout("cml_clkbuf", &buf::CLOCK);
            let latch = latch::layout("cml_latch");
            let cell = dff::layout(name, &clock, &latch);
            Some(Design { cell, placed: vec![clock, latch], ports: latch::ports(), site: None })
        }
        "cml2cmos" => {
            Some(Design { cell: c2c::layout(name), placed: Vec::new(), ports: c2c::ports(), site: Some(c2c::SITE) })
        }
        _ => None,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use geom::{Layer, Rect};

    use crate::layers::PR_BOUNDARY;
    use crate::rules::GRID;
    use crate::slice::edge_faults;

    /// Every shape of a cell and the cells it places, and the cell's own boundary.
    fn flat(name: &str) -> (Vec<(Layer, Rect)>, Rect) {
        let design = build(name).unwrap();
        let boundary = design.cell.shapes.iter().find(|s| s.0 == PR_BOUNDARY).unwrap().1;
        (design.cell.flat_shapes(&design.library()), boundary)
    }

    /// The MCML tiles; a row cell's rails and wells reach past its edges as the kit's do.
    fn blocks() -> Vec<&'static str> {
        NAMES.iter().copied().filter(|name| build(name).unwrap().site.is_none()).collect()
    }

    #[test]
    fn every_shape_is_on_the_grid_and_inside_the_tile() {
        for name in blocks() {
            let (shapes, boundary) = flat(name);
            for (layer, rect) in &shapes {
                for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
                    assert_eq!(value % GRID.value, 0, "{name}: {layer} {rect:?} is off the grid");
                }
                assert!(boundary.contains(rect), "{name}: {layer} {rect:?} leaves the tile");
            }
        }
    }

    #[test]
    fn every_shape_keeps_its_clearance_from_the_edges() {
        for name in blocks() {
            let (shapes, boundary) = flat(name);
            let faults = edge_faults(&shapes, boundary);
            assert!(faults.is_empty(), "{name}:\n{}", faults.join("\n"));
        }
    }

    #[test]
    fn the_bias_library_holds_the_buffer_it_places() {
        let design = build("cml_bias").unwrap();
        let library = design.library();
        assert!(design.cell.instances.iter().all(|i| library.cell(&i.cell).is_some()));
        assert_eq!(design.cell.instances.len(), 8);
    }

    #[test]
    fn unknown_cell_is_none() {
        assert!(build("nokit_cell").is_none());
    }
}
