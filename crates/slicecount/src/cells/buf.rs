use geom::{Cell, Rect};

use crate::devices::{lone_via, via, Side, Strip, BAR_CONT_GAP};
use crate::layers::*;
use crate::lef::{port, Direction, Port, Use};
use crate::route::to_track;
use crate::rules::*;
use crate::slice::*;

/// Finger widths and lengths in nm; cells/cml_buf_x1.spice gives the devices they add up to.
pub struct Sizes {
    pub pair_w: i64,
    pub pair_l: i64,
    pub tail_w: i64,
    pub tail_l: i64,
    pub load_w: i64,
    pub load_l: i64,
}

/// Two fingers a side in the pair and the loads, four in the tail.
pub const X1: Sizes = Sizes { pair_w: 600, pair_l: 130, tail_w: 2000, tail_l: 1000, load_w: 800, load_l: 260 };

/// The flip-flop's clock buffer: the loads narrower than the pair's, so that the clock swings about
/// VDD/2 and the clock pair it drives steers the whole tail.
pub const CLOCK: Sizes = Sizes { load_w: 600, ..X1 };

pub const STEPS: i64 = 13;

/// Metal2 tracks of the pins.
const A_TRACK: i64 = 3;
const Y_N_TRACK: i64 = 5;
const Y_TRACK: i64 = 7;
const A_N_TRACK: i64 = 9;

/// Contact span on each tail bar, which keeps the bars' Metal1 clear of the S columns.
const TAIL_PAD: i64 = 700;

/// Pin spans, each long enough to hold a Via2 on three Metal3 tracks.
const INPUT_PIN: (i64, i64) = (3400, 4600);
const OUTPUT_PIN: (i64, i64) = (3900, 5900);

pub fn ports() -> Vec<Port> {
    vec![
        port("A", Direction::Input, Use::Signal),
        port("A_N", Direction::Input, Use::Signal),
        port("Y", Direction::Output, Use::Signal),
        port("Y_N", Direction::Output, Use::Signal),
        port("VRFP", Direction::Input, Use::Analog),
        port("VRFN", Direction::Input, Use::Analog),
        port("VDD", Direction::Inout, Use::Power),
        port("VSS", Direction::Inout, Use::Ground),
    ]
}

pub fn layout(name: &str, sizes: &Sizes) -> Cell {
    let mut cell = tile(name, STEPS);
    let centre = STEPS * WIDTH_STEP / 2;

    // tail, a bar to each finger so that the S columns pass between them
    let mut tail = Strip::new(sizes.tail_w, 0, NMOS_FLOOR, Side::Above)
        .chain(&["VSS", "S", "VSS", "S", "VSS"], &[(sizes.tail_l, "VRFN"); 4]);
    tail.split = true;
    tail.bar_span = Some(TAIL_PAD);
    tail.x = centre - (tail.sd_x(2) - tail.x);

    // S bus above the tail's VRFN vias, clear of their Metal1 pads
    let tail_pad_top = tail.activ().y1 + BAR_CONT_GAP + CNT_A.value / 2 + V1_A.value / 2 + V1_C.value;
    let bus = (tail_pad_top + M1_B.value, tail_pad_top + M1_B.value + M1_A.value + GRID.value * 2);

    // pair S Y_N S Y S, A on the first two fingers and A_N on the last two; its gate endcaps keep
    // the poly space from the tail's bars
    let pair_y = tail.activ().y1 + GAT_D.value + crate::devices::BAR_HEIGHT + GAT_B.value + GAT_C.value;
    let mut pair = Strip::new(sizes.pair_w, 0, pair_y, Side::Above).chain(
        &["S", "Y_N", "S", "Y", "S"],
        &[(sizes.pair_l, "A"), (sizes.pair_l, "A"), (sizes.pair_l, "A_N"), (sizes.pair_l, "A_N")],
    );
    pair.x = centre - (pair.sd_x(2) - pair.x);
    assert!(pair.activ().y1 <= NMOS_CEILING);

    // loads VDD Y_N VDD Y VDD
    let mut load = Strip::new(sizes.load_w, 0, PMOS_CEILING - sizes.load_w, Side::Below)
        .chain(&["VDD", "Y_N", "VDD", "Y", "VDD"], &[(sizes.load_l, "VRFP"); 4]);
    load.x = centre - (load.sd_x(2) - load.x);
    assert!(load.activ().y0 >= PMOS_FLOOR);

    for strip in [&tail, &pair, &load] {
        strip.draw(&mut cell);
    }

    // supplies
    for i in [0, 2, 4] {
        let column = tail.sd_metal(i);
        cell.rect(METAL1, Rect::new(column.x0, RAIL - M1_A.value, column.x1, column.y1));
    }
    for i in [0, 2, 4] {
        let column = load.sd_metal(i);
        cell.rect(METAL1, Rect::new(column.x0, column.y0, column.x1, HEIGHT - RAIL + M1_A.value));
    }

    // tail node: S columns of both strips onto one bus
    for i in [1, 3] {
        let column = tail.sd_metal(i);
        cell.rect(METAL1, Rect::new(column.x0, column.y0, column.x1, bus.1));
    }
    for i in [0, 2, 4] {
        let column = pair.sd_metal(i);
        cell.rect(METAL1, Rect::new(column.x0, bus.0, column.x1, column.y1));
    }
    let (left, right) = (tail.sd_metal(1), tail.sd_metal(3));
    assert!(left.x0 <= pair.sd_metal(0).x0 && pair.sd_metal(4).x1 <= right.x1);
    cell.rect(METAL1, Rect::new(left.x0, bus.0, right.x1, bus.1));

    // bias gates onto their tracks
    for (first, last, _) in tail.runs() {
        let gate = tail.gate_metal(first, last);
        assert_eq!(gate.cy() + V1_A.value / 2 + V1_C.value, tail_pad_top);
        to_track(&mut cell, gate.cx(), gate.cy(), VRFN_TRACK, true);
    }
    let gate = load.gate_metal_of("VRFP");
    to_track(&mut cell, gate.cx(), gate.cy(), VRFP_TRACK, true);

    // a narrow load's drain column falls short of the Metal1 area, so it is widened
    for i in [1, 3] {
        let column = load.sd_metal(i);
        let least = (M1_D.value + column.height() - 1) / column.height();
        if column.width() < least {
            let grow = (least - column.width() + 2 * GRID.value - 1) / (2 * GRID.value) * GRID.value;
            cell.rect(METAL1, column.grow_xy(grow, 0));
        }
    }

    // outputs: Via1 on the pair's drain, Metal2 up its track to the load's drain
    let low = pair.activ().cy();
    let high = load.activ().cy();
    for (column, load_column, track, net) in [(1, 1, Y_N_TRACK, "Y_N"), (3, 3, Y_TRACK, "Y")] {
        let (xa, xb) = (pair.sd_x(column), load.sd_x(load_column));
        lone_via(&mut cell, VIA1, xa, low, (true, false));
        via(&mut cell, VIA1, xb, high, (false, false));
        let xt = m2_x(track);
        m2_path(&mut cell, &[(xa, low), (xt, low), (xt, high), (xb, high)]);
        m2_pin(&mut cell, track, OUTPUT_PIN.0, OUTPUT_PIN.1, net);
    }

    // inputs: each gate bar's Metal1 carried out to its pin's track
    for (net, track) in [("A", A_TRACK), ("A_N", A_N_TRACK)] {
        let gate = pair.gate_metal_of(net);
        let x = m2_x(track);
        cell.rect(METAL1, Rect::new(gate.x0.min(x), gate.y0, gate.x1.max(x), gate.y1));
        via(&mut cell, VIA1, x, gate.cy(), (true, false));
        m2_pin(&mut cell, track, INPUT_PIN.0, INPUT_PIN.1, net);
    }

    cell
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pins_sit_on_their_tracks_and_cross_three_metal3_tracks() {
        let cell = layout("b", &X1);
        for (net, track, span) in [("A", A_TRACK, INPUT_PIN), ("A_N", A_N_TRACK, INPUT_PIN), ("Y", Y_TRACK, OUTPUT_PIN), ("Y_N", Y_N_TRACK, OUTPUT_PIN)] {
            let label = cell.labels.iter().find(|l| l.text == net).unwrap_or_else(|| panic!("no label {net}"));
            assert_eq!(label.x, m2_x(track), "{net}");
            let reach = VN_A.value / 2 + MN_C1.value;
            let inside = (0..18).filter(|&k| m3_y(k) - reach >= span.0 && m3_y(k) + reach <= span.1).count();
            assert!(inside >= 3, "{net} crosses {inside} tracks");
        }
    }

    #[test]
    fn tile_is_thirteen_pitches_wide() {
        let cell = layout("b", &X1);
        let boundary = cell.shapes.iter().find(|s| s.0 == PR_BOUNDARY).unwrap().1;
        assert_eq!(boundary.width(), STEPS * WIDTH_STEP);
    }
}
