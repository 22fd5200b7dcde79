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
