//! The slice: the fixed template every MCML tile is drawn in. doc/slice.rst gives these numbers.

use geom::{Cell, Layer, Rect};

use crate::devices::tie;
use crate::layers::*;
use crate::rules::*;

pub const HEIGHT: i64 = 7560;
pub const WIDTH_STEP: i64 = 480;

/// Metal1 rail inside the tile; two mirrored tiles make a rail of twice this width.
pub const RAIL: i64 = 500;

/// Tie Activ heights: one contact row with its Activ enclosure, the ptap1 clear of a mirrored
/// neighbour's by Act.b, the ntap1 inside the NWell by NW.e.
const TIE: i64 = CNT_A.value + 2 * CNT_C.value;
pub const PTAP: (i64, i64) = (120, 120 + TIE);
pub const NTAP: (i64, i64) = (HEIGHT - NW_E.value - TIE, HEIGHT - NW_E.value);

/// Ties run the tile's width but this margin at both ends, which keeps every device within
/// LU.a and LU.b of a tie and clears NW.e where a lone tile's NWell stops at its edge.
pub const TAP_MARGIN: i64 = 300;

/// pSD over the substrate tie, from the bottom edge.
pub const PSD_TIE_TOP: i64 = PTAP.1 + PSD_C1.value;
/// NWell and the PMOS pSD band share their lower edge.
pub const NWELL_BOTTOM: i64 = 5000;
pub const PSD_PMOS: (i64, i64) = (NWELL_BOTTOM, NTAP.0 - PSD_D1.value);

/// NMOS Activ lies between these heights, PMOS Activ between the next two.
pub const NMOS_FLOOR: i64 = PSD_TIE_TOP + PSD_J.value;
pub const NMOS_CEILING: i64 = NWELL_BOTTOM - NW_D.value;
pub const PMOS_FLOOR: i64 = NWELL_BOTTOM + NW_C.value;
pub const PMOS_CEILING: i64 = PSD_PMOS.1 - PSD_I.value;

/// Metal2 signal tracks run vertically at x = 240 + k * 480.
pub const M2_TRACK: i64 = 480;
pub const M2_OFFSET: i64 = 240;
pub const M2_WIDTH: i64 = 200;

/// Metal3 tracks run horizontally at y = 210 + k * 420; two of them carry the bias.
pub const M3_PITCH: i64 = 420;
pub const M3_OFFSET: i64 = 210;
pub const M3_WIDTH: i64 = 200;
pub const VRFN_TRACK: i64 = 2;
pub const VRFP_TRACK: i64 = 15;

pub fn m2_x(track: i64) -> i64 {
    M2_OFFSET + track * M2_TRACK
}

pub fn m3_y(track: i64) -> i64 {
    M3_OFFSET + track * M3_PITCH
}

/// A tile of `steps` Metal2 pitches: rails, taps, wells, implants, bias tracks and boundary.
pub fn tile(name: &str, steps: i64) -> Cell {
    let width = steps * WIDTH_STEP;
    let mut cell = Cell::new(name);
    cell.rect(PR_BOUNDARY, Rect::new(0, 0, width, HEIGHT));

    cell.rect(METAL1, Rect::new(0, 0, width, RAIL));
    cell.rect(METAL1, Rect::new(0, HEIGHT - RAIL, width, HEIGHT));

    tie(&mut cell, Rect::new(TAP_MARGIN, PTAP.0, width - TAP_MARGIN, PTAP.1));
    tie(&mut cell, Rect::new(TAP_MARGIN, NTAP.0, width - TAP_MARGIN, NTAP.1));
    cell.rect(PSD, Rect::new(0, 0, width, PSD_TIE_TOP));
    cell.rect(PSD, Rect::new(0, PSD_PMOS.0, width, PSD_PMOS.1));
    cell.rect(NWELL, Rect::new(0, NWELL_BOTTOM, width, HEIGHT));

    for (track, net) in [(VRFN_TRACK, "VRFN"), (VRFP_TRACK, "VRFP")] {
        let y = m3_y(track);
        let line = Rect::new(0, y - M3_WIDTH / 2, width, y + M3_WIDTH / 2);
        cell.rect(METAL3, line);
        pin(&mut cell, METAL3, line, net);
    }
    pin(&mut cell, METAL1, Rect::new(0, 0, width, RAIL), "VSS");
    pin(&mut cell, METAL1, Rect::new(0, HEIGHT - RAIL, width, HEIGHT), "VDD");
    cell
}

/// A pin shape and its label on a metal.
pub fn pin(cell: &mut Cell, metal: Layer, shape: Rect, net: &str) {
    let (pin_layer, text_layer) = pin_layers(metal);
    cell.rect(pin_layer, shape);
    cell.label(text_layer, shape.cx(), shape.cy(), net);
}

/// Metal2 signal pin on track `track`, from y0 to y1.
pub fn m2_pin(cell: &mut Cell, track: i64, y0: i64, y1: i64, net: &str) -> Rect {
    let x = m2_x(track);
    let shape = Rect::new(x - M2_WIDTH / 2, y0, x + M2_WIDTH / 2, y1);
    cell.rect(METAL2, shape);
    pin(cell, METAL2, shape, net);
    shape
}

/// A Metal2 path through orthogonal points, `M2_WIDTH` wide, square ends reaching past each point.
pub fn m2_path(cell: &mut Cell, points: &[(i64, i64)]) {
    wire(cell, METAL2, M2_WIDTH, points);
}

/// A path of `width` on `layer` through orthogonal points.
pub fn wire(cell: &mut Cell, layer: Layer, width: i64, points: &[(i64, i64)]) {
    let half = width / 2;
    for pair in points.windows(2) {
        let ((xa, ya), (xb, yb)) = (pair[0], pair[1]);
        assert!(xa == xb || ya == yb, "diagonal wire from ({xa}, {ya}) to ({xb}, {yb})");
        cell.rect(layer, Rect::new(xa.min(xb) - half, ya.min(yb) - half, xa.max(xb) + half, ya.max(yb) + half));
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn heights_are_the_documented_ones() {
        assert_eq!((PTAP, NTAP), ((120, 420), (7020, 7320)));
        assert_eq!((PSD_TIE_TOP, PSD_PMOS), (450, (5000, 6990)));
        assert_eq!((NMOS_FLOOR, NMOS_CEILING, PMOS_FLOOR, PMOS_CEILING), (750, 4690, 5310, 6690));
    }

    #[test]
    fn tie_implants_and_wells_keep_the_rules() {
        assert!(PSD_TIE_TOP - PTAP.1 >= PSD_C1.value);
        assert!(HEIGHT - NTAP.1 >= NW_E.value);
        assert!(NTAP.0 - PSD_PMOS.1 >= PSD_D1.value);
        assert!(NMOS_FLOOR - PSD_TIE_TOP >= PSD_J.value);
        assert!(NMOS_FLOOR - PTAP.1 >= ACT_B.value);
        assert!(NWELL_BOTTOM - NMOS_CEILING >= NW_D.value);
        assert!(PSD_PMOS.0 - NMOS_CEILING >= PSD_J.value);
        assert!(PMOS_FLOOR - NWELL_BOTTOM >= NW_C.value);
        assert!(PSD_PMOS.1 - PMOS_CEILING >= PSD_I.value);
        assert!(NTAP.0 - PMOS_CEILING - GAT_C.value >= GAT_D.value);
        assert!(PTAP.0 * 2 >= ACT_B.value);
        assert!(PSD_PMOS.1 - PSD_PMOS.0 >= PSD_A.value && PSD_TIE_TOP >= PSD_A.value);
        assert!(TAP_MARGIN >= NW_E.value && 2 * TAP_MARGIN >= ACT_B.value);
    }

    #[test]
    fn tie_contacts_sit_under_their_rails() {
        let ptap_contact = ((PTAP.0 + PTAP.1) / 2 - CNT_A.value / 2, (PTAP.0 + PTAP.1) / 2 + CNT_A.value / 2);
        assert!(ptap_contact.1 <= RAIL);
        let ntap_contact = ((NTAP.0 + NTAP.1) / 2 - CNT_A.value / 2, (NTAP.0 + NTAP.1) / 2 + CNT_A.value / 2);
        assert!(ntap_contact.0 >= HEIGHT - RAIL);
    }

    #[test]
    fn bias_tracks_are_inside_and_apart() {
        let (n, p) = (m3_y(VRFN_TRACK), m3_y(VRFP_TRACK));
        assert!(n - M3_WIDTH / 2 > 0 && p + M3_WIDTH / 2 < HEIGHT);
        assert!(M3_PITCH - M3_WIDTH >= MN_B.value);
    }

    #[test]
    fn tile_has_one_tap_pair() {
        let cell = tile("t", 4);
        let activ = cell.shapes.iter().filter(|s| s.0 == ACTIV).count();
        assert_eq!(activ, 2);
        assert_eq!(cell.shapes.iter().find(|s| s.0 == PR_BOUNDARY).unwrap().1, Rect::new(0, 0, 1920, HEIGHT));
    }
}
