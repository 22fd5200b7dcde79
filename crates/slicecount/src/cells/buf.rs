use geom::{Cell, Rect};

use crate::devices::{snap, via, Side, Strip, BAR_HEIGHT};
use crate::layers::*;
use crate::lef::{port, Direction, Port, Use};
use crate::route::to_track;
use crate::rules::*;
use crate::slice::*;

/// Finger widths and lengths in nm; the schematic cells/cml_buf_x1.spice gives the same devices.
pub struct Sizes {
    pub pair_w: i64,
    pub pair_l: i64,
    pub tail_w: i64,
    pub tail_l: i64,
    pub load_w: i64,
    pub load_l: i64,
}

pub const X1: Sizes = Sizes { pair_w: 900, pair_l: 130, tail_w: 1000, tail_l: 250, load_w: 1000, load_l: 130 };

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
    let steps = 7;
    let mut cell = tile(name, steps);
    let width = steps * WIDTH_STEP;
    let centre = width / 2;

    // tail, split bars let the S column pass between them
    let mut tail = Strip::new(sizes.tail_w, 0, NMOS_FLOOR, Side::Above)
        .chain(&["VSS", "S", "VSS"], &[(sizes.tail_l, "VRFN"), (sizes.tail_l, "VRFN")]);
    tail.split = true;
    tail.x = centre - (tail.sd_x(1) - tail.x);
    let clear = M1_B.value + CNT_A.value / 2 + CNT_A.value / 2 + M1_C1.value - (CNT_F.value + CNT_A.value / 2 + sizes.tail_l / 2);
    if clear > 0 {
        let pull = 2 * snap(clear + GRID.value / 2);
        tail.pulls = vec![(0, -pull), (1, pull)];
    }

    // input pair, S under the same column as the tail's
    let pair_y = tail.activ().y1 + BAR_ROOM;
    let mut pair = Strip::new(sizes.pair_w, 0, pair_y, Side::Above)
        .chain(&["Y_N", "S", "Y"], &[(sizes.pair_l, "A"), (sizes.pair_l, "A_N")]);
    pair.x = centre - (pair.sd_x(1) - pair.x);
    assert!(pair.activ().y1 <= NMOS_CEILING);

    // loads, VDD in the middle column
    let mut load = Strip::new(sizes.load_w, 0, PMOS_CEILING - sizes.load_w, Side::Below)
        .chain(&["Y_N", "VDD", "Y"], &[(sizes.load_l, "VRFP"), (sizes.load_l, "VRFP")]);
    load.x = centre - (load.sd_x(1) - load.x);
    assert!(load.activ().y0 >= PMOS_FLOOR);

    for strip in [&tail, &pair, &load] {
        strip.draw(&mut cell);
    }

    // supplies
    for i in [0, 2] {
        let column = tail.sd_metal(i);
        cell.rect(METAL1, Rect::new(column.x0, RAIL - M1_A.value, column.x1, column.y1));
    }
    let vdd = load.sd_metal(1);
    cell.rect(METAL1, Rect::new(vdd.x0, vdd.y0, vdd.x1, HEIGHT - RAIL + M1_A.value));

    // tail node
    let (low, high) = (tail.sd_metal(1), pair.sd_metal(1));
    cell.rect(METAL1, Rect::new(low.x0, low.y0, low.x1, high.y1));

    // bias gates to their tracks, each gate Metal1 lengthened up to the least area
    for (first, last, _) in tail.runs() {
        let pad = gate_pad(tail.gate_metal(first, last));
        cell.rect(METAL1, pad);
        to_track(&mut cell, pad.cx(), pad.cy(), VRFN_TRACK, false);
    }
    let gate = load.gate_metal_of("VRFP");
    to_track(&mut cell, gate.cx(), gate.cy(), VRFP_TRACK, true);

    // outputs: from the pair's drains down-left or down-right to a track, then up to the loads
    let riser_y = pair.activ().y0 + RISER_LIFT;
    let load_y = load.activ().cy();
    let top = load_y;
    for (column, track, net) in [(0, 1, "Y_N"), (2, 5, "Y")] {
        let (xa, xb) = (pair.sd_x(column), load.sd_x(column));
        via(&mut cell, VIA1, xa, riser_y, (false, false));
        via(&mut cell, VIA1, xb, load_y, (false, false));
        cell.rect(METAL1, column_pad(xb, load_y));
        let xt = m2_x(track);
        m2_path(&mut cell, &[(xa, riser_y), (xt, riser_y), (xt, top), (xb, top)]);
        m2_pin(&mut cell, track, riser_y + M2_WIDTH, top - M2_WIDTH, net);
    }

    // inputs: gate bars up to their tracks
    let a = pair.gate_metal_of("A");
    let a_n = pair.gate_metal_of("A_N");
    cell.rect(METAL1, gate_pad(a));
    cell.rect(METAL1, gate_pad(a_n));
    via(&mut cell, VIA1, a.cx(), a.cy(), (true, true));
    via(&mut cell, VIA1, a_n.cx(), a_n.cy(), (true, true));
    for (gate, track, net) in [(a, 2, "A"), (a_n, 4, "A_N")] {
        m2_path(&mut cell, &[(gate.cx(), gate.cy()), (m2_x(track), gate.cy())]);
        m2_pin(&mut cell, track, gate.cy() - M2_WIDTH / 2, gate.cy() + INPUT_PIN, net);
    }

    cell
}

/// Metal1 of a single-contact gate run, grown up from the bar to the least area.
fn gate_pad(gate: Rect) -> Rect {
    let x0 = gate.cx() - PAD.0 / 2;
    Rect::new(x0, gate.y0, x0 + PAD.0, gate.y0 + PAD.1)
}

/// Metal1 around a Via1 on a short source/drain column, tall enough for the least area.
fn column_pad(x: i64, y: i64) -> Rect {
    Rect::centred(x, y, PAD.0, PAD.1)
}

/// A Via1 pad's Metal1 width, and the height that gives it the least area on the grid.
const PAD: (i64, i64) = {
    let width = V1_A.value + 2 * V1_C.value;
    (width, (M1_D.value + width - 1) / width / GRID.value * GRID.value + GRID.value)
};

/// Gap from one strip's Activ to the next one above its gate bar: the bar, poly space, the next endcap.
const BAR_ROOM: i64 = BAR_HEIGHT + GAT_D.value + GAT_B.value + GAT_C.value;
const RISER_LIFT: i64 = 260;
const INPUT_PIN: i64 = 700;
