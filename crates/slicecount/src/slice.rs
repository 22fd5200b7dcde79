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
pub const TRACKS: i64 = HEIGHT / M3_PITCH;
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
    let mut cell = frame(name, steps);
    ties(&mut cell, 0, steps * WIDTH_STEP);
    cell
}

/// A tile without its ties, for a cell whose placed tiles bring their own over part of its width.
pub fn frame(name: &str, steps: i64) -> Cell {
    let width = steps * WIDTH_STEP;
    let mut cell = Cell::new(name);
    cell.rect(PR_BOUNDARY, Rect::new(0, 0, width, HEIGHT));

    cell.rect(METAL1, Rect::new(0, 0, width, RAIL));
    cell.rect(METAL1, Rect::new(0, HEIGHT - RAIL, width, HEIGHT));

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

/// The ptap1 under VSS and the ntap1 under VDD from `x0` to `x1`, less the tap margin at both ends.
pub fn ties(cell: &mut Cell, x0: i64, x1: i64) {
    tie(cell, Rect::new(x0 + TAP_MARGIN, PTAP.0, x1 - TAP_MARGIN, PTAP.1));
    tie(cell, Rect::new(x0 + TAP_MARGIN, NTAP.0, x1 - TAP_MARGIN, NTAP.1));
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

/// Least distance of a shape on `layer` from an edge it does not run across: half the layer's
/// spacing, so that two tiles meet with the whole spacing between them. PolyRes and pin shapes lie
/// on their GatPoly or metal and take its clearance. Tiles draw no other layer but the prBoundary.
#[cfg(test)]
pub fn edge_clearance(layer: Layer) -> Option<i64> {
    let spacing = match layer {
        NWELL => NW_B,
        ACTIV => ACT_B,
        GATPOLY | POLYRES => GAT_B,
        PSD => PSD_B,
        EXTBLOCK => EXTB_B,
        SALBLOCK => SAL_B,
        CONT => CNT_B,
        METAL1 | METAL1_PIN => M1_B,
        VIA1 => V1_B,
        METAL2 | METAL2_PIN | METAL3 | METAL3_PIN => MN_B,
        VIA2 => VN_B,
        _ => return None,
    };
    Some(spacing.value / 2)
}

/// Shapes nearer an edge of `tile` than their clearance, one line each. A shape that spans the
/// tile's width runs across the left and right edges, and across the lower or upper edge too
/// where it lies along it; so does each piece of a band that pieces of one layer and height, such
/// as the rails of placed tiles, make end to end. P+ Activ in the NWell keeps NW.c from the edges
/// where a lone tile's NWell ends.
#[cfg(test)]
pub fn edge_faults(shapes: &[(Layer, Rect)], tile: Rect) -> Vec<String> {
    let mut faults = Vec::new();
    for &(layer, r) in shapes {
        if layer == PR_BOUNDARY {
            continue;
        }
        let Some(clearance) = edge_clearance(layer) else {
            faults.push(format!("{} {r:?} is on a layer tiles do not draw", name(layer)));
            continue;
        };
        let p_in_well = layer == ACTIV
            && shapes.iter().any(|s| s.0 == PSD && s.1.overlaps(&r))
            && shapes.iter().any(|s| s.0 == NWELL && s.1.contains(&r));
        let well_end = if p_in_well { clearance.max(NW_C.value) } else { clearance };
        let near = r.x0 - tile.x0 < well_end
            || tile.x1 - r.x1 < well_end
            || r.y0 - tile.y0 < clearance
            || tile.y1 - r.y1 < well_end;
        let spans = near && band_spans(shapes, layer, r, tile);
        let edges = [
            ("left", r.x0 - tile.x0, spans, well_end),
            ("right", tile.x1 - r.x1, spans, well_end),
            ("lower", r.y0 - tile.y0, spans && r.y0 <= tile.y0, clearance),
            ("upper", tile.y1 - r.y1, spans && r.y1 >= tile.y1, well_end),
        ];
        for (edge, gap, across, least) in edges {
            if !across && gap < least {
                faults.push(format!("{} {r:?} is {gap} nm from the {edge} edge, under {least}", name(layer)));
            }
        }
    }
    faults
}

/// Whether the pieces on `layer` as high as `r` cover the tile's width without a gap.
#[cfg(test)]
fn band_spans(shapes: &[(Layer, Rect)], layer: Layer, r: Rect, tile: Rect) -> bool {
    let mut pieces: Vec<(i64, i64)> =
        shapes.iter().filter(|s| s.0 == layer && s.1.y0 == r.y0 && s.1.y1 == r.y1).map(|s| (s.1.x0, s.1.x1)).collect();
    pieces.sort();
    let mut reach = tile.x0;
    for (x0, x1) in pieces {
        if x0 > reach {
            return false;
        }
        reach = reach.max(x1);
    }
    reach >= tile.x1
}

#[cfg(test)]
mod tests {
    use super::*;

    fn faults_of(shapes: &[(Layer, Rect)]) -> usize {
        edge_faults(shapes, Rect::new(0, 0, 1920, HEIGHT)).len()
    }

    #[test]
    fn edge_check_takes_each_layer_to_its_clearance() {
        let (width, size) = (1920, 400);
        let layers = [
            NWELL, ACTIV, GATPOLY, POLYRES, PSD, EXTBLOCK, SALBLOCK, CONT, METAL1, METAL1_PIN, VIA1, METAL2, METAL2_PIN,
            VIA2, METAL3, METAL3_PIN,
        ];
        for layer in layers {
            let clearance = edge_clearance(layer).unwrap();
            for (gap, faults) in [(clearance, 0), (clearance - GRID.value, 1)] {
                let squares = [
                    Rect::new(gap, 2000, gap + size, 2000 + size),
                    Rect::new(width - gap - size, 2000, width - gap, 2000 + size),
                    Rect::new(800, gap, 800 + size, gap + size),
                    Rect::new(800, HEIGHT - gap - size, 800 + size, HEIGHT - gap),
                ];
                for square in squares {
                    assert_eq!(faults_of(&[(layer, square)]), faults, "{layer} {square:?}");
                }
            }
        }
        assert_eq!(faults_of(&[(METAL4, Rect::new(800, 2000, 1200, 2400))]), 1);
    }

    #[test]
    fn bands_run_across_only_the_edges_they_lie_along() {
        assert_eq!(faults_of(&[(METAL1, Rect::new(0, 0, 1920, RAIL))]), 0);
        assert_eq!(faults_of(&[(METAL1, Rect::new(0, HEIGHT - RAIL, 1920, HEIGHT))]), 0);
        assert_eq!(faults_of(&[(METAL3, Rect::new(0, 105, 1920, 305))]), 0);
        assert_eq!(faults_of(&[(METAL3, Rect::new(0, 100, 1920, 300))]), 1);
        assert_eq!(faults_of(&[(METAL1, Rect::new(200, 0, 1720, RAIL))]), 1);
    }

    #[test]
    fn band_pieces_end_to_end_run_across() {
        let pieces = [
            (METAL1, Rect::new(0, 0, 600, RAIL)),
            (METAL1, Rect::new(600, 0, 1300, RAIL)),
            (METAL1, Rect::new(1200, 0, 1920, RAIL)),
        ];
        assert_eq!(faults_of(&pieces), 0);
        // each piece of a broken band faults at its side edge and at the lower edge
        let gapped = [(METAL1, Rect::new(0, 0, 900, RAIL)), (METAL1, Rect::new(960, 0, 1920, RAIL))];
        assert_eq!(faults_of(&gapped), 4);
        let uneven = [(METAL1, Rect::new(0, 0, 960, RAIL)), (METAL1, Rect::new(960, 0, 1920, RAIL + 100))];
        assert_eq!(faults_of(&uneven), 4);
    }

    #[test]
    fn p_activ_in_the_nwell_keeps_nw_c_from_the_well_ends() {
        let well = (NWELL, Rect::new(0, NWELL_BOTTOM, 1920, HEIGHT));
        let implant = (PSD, Rect::new(0, PSD_PMOS.0, 1920, PSD_PMOS.1));
        for (x0, faults) in [(NW_C.value, 0), (NW_C.value - GRID.value, 1)] {
            let activ = (ACTIV, Rect::new(x0, PMOS_FLOOR, x0 + 500, PMOS_CEILING));
            assert_eq!(faults_of(&[well, implant, activ]), faults);
            assert_eq!(faults_of(&[well, activ]), 0);
        }
    }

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
