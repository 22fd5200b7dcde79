//! Every cell this build draws.

use geom::Cell;

use crate::lef::Port;

pub mod bias;
pub mod buf;

pub struct Design {
    pub cell: Cell,
    pub ports: Vec<Port>,
}

pub const NAMES: &[&str] = &["cml_bias", "cml_buf_x1"];

pub fn build(name: &str) -> Option<Design> {
    match name {
        "cml_bias" => Some(Design { cell: bias::layout(name), ports: bias::ports() }),
        "cml_buf_x1" => Some(Design { cell: buf::layout(name, &buf::X1), ports: buf::ports() }),
        _ => None,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layers::PR_BOUNDARY;
    use crate::rules::GRID;
    use crate::slice::edge_faults;

    #[test]
    fn every_shape_is_on_the_grid_and_inside_the_tile() {
        for name in NAMES {
            let design = build(name).unwrap();
            let boundary = design.cell.shapes.iter().find(|s| s.0 == PR_BOUNDARY).unwrap().1;
            for (layer, rect) in &design.cell.shapes {
                for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
                    assert_eq!(value % GRID.value, 0, "{name}: {layer} {rect:?} is off the grid");
                }
                assert!(boundary.contains(rect), "{name}: {layer} {rect:?} leaves the tile");
            }
        }
    }

    #[test]
    fn every_shape_keeps_its_clearance_from_the_edges() {
        for name in NAMES {
            let design = build(name).unwrap();
            let boundary = design.cell.shapes.iter().find(|s| s.0 == PR_BOUNDARY).unwrap().1;
            let faults = edge_faults(&design.cell.shapes, boundary);
            assert!(faults.is_empty(), "{name}:\n{}", faults.join("\n"));
        }
    }

    #[test]
    fn unknown_cell_is_none() {
        assert!(build("nokit_cell").is_none());
    }
}
