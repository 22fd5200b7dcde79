//! The kit's GDS layer map, as layers_def.drc of the KLayout deck gives it.

use geom::Layer;

pub const ACTIV: Layer = Layer::new(1, 0);
pub const GATPOLY: Layer = Layer::new(5, 0);
pub const CONT: Layer = Layer::new(6, 0);
pub const METAL1: Layer = Layer::new(8, 0);
pub const METAL1_PIN: Layer = Layer::new(8, 2);
pub const METAL1_TEXT: Layer = Layer::new(8, 25);
pub const METAL2: Layer = Layer::new(10, 0);
pub const METAL2_PIN: Layer = Layer::new(10, 2);
pub const METAL2_TEXT: Layer = Layer::new(10, 25);
pub const PSD: Layer = Layer::new(14, 0);
pub const VIA1: Layer = Layer::new(19, 0);
pub const SALBLOCK: Layer = Layer::new(28, 0);
pub const VIA2: Layer = Layer::new(29, 0);
pub const METAL3: Layer = Layer::new(30, 0);
pub const METAL3_PIN: Layer = Layer::new(30, 2);
pub const METAL3_TEXT: Layer = Layer::new(30, 25);
pub const NWELL: Layer = Layer::new(31, 0);
pub const METAL4: Layer = Layer::new(50, 0);
pub const METAL4_PIN: Layer = Layer::new(50, 2);
pub const METAL4_TEXT: Layer = Layer::new(50, 25);
pub const EXTBLOCK: Layer = Layer::new(111, 0);
pub const POLYRES: Layer = Layer::new(128, 0);
pub const PR_BOUNDARY: Layer = Layer::new(189, 0);

/// Name of a layer as the kit and LEF call it.
pub fn name(layer: Layer) -> &'static str {
    match (layer.number, layer.datatype) {
        (1, _) => "Activ",
        (5, _) => "GatPoly",
        (6, _) => "Cont",
        (8, _) => "Metal1",
        (10, _) => "Metal2",
        (14, _) => "pSD",
        (19, _) => "Via1",
        (28, _) => "SalBlock",
        (29, _) => "Via2",
        (30, _) => "Metal3",
        (31, _) => "NWell",
        (49, _) => "Via3",
        (50, _) => "Metal4",
        (111, _) => "EXTBlock",
        (128, _) => "PolyRes",
        (189, _) => "prBoundary",
        _ => "unknown",
    }
}

/// Pin and text layers of a routing metal.
pub fn pin_layers(metal: Layer) -> (Layer, Layer) {
    match metal.number {
        8 => (METAL1_PIN, METAL1_TEXT),
        10 => (METAL2_PIN, METAL2_TEXT),
        30 => (METAL3_PIN, METAL3_TEXT),
        50 => (METAL4_PIN, METAL4_TEXT),
        _ => panic!("no pin layer for {metal}"),
    }
}
