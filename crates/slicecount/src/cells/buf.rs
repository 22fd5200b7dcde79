use geom::{Cell, Rect};

use crate::devices::{lone_via, via, Side, Strip, BAR_CONT_GAP};
use crate::layers::*;
use crate::lef::{port, Direction, Port, Use};
use crate::route::to_track;
use crate::rules::*;
use crate::slice::*;

/// Finger widths and lengths in nm, and the pair's fingers a side; cells/cml_buf_x1.spice gives
/// the devices they add up to.
pub struct Sizes {
    pub pair_w: i64,
    pub pair_l: i64,
    pub pair_fingers: usize,
    pub tail_w: i64,
    pub tail_l: i64,
    pub load_w: i64,
    pub load_l: i64,
    /// Span of the input pins, which holds the Via1 on the pair's gate bar.
    pub input_pin: (i64, i64),
}

/// Two fingers a side in the pair and the loads, four in the tail.
pub const X1: Sizes = Sizes {
    pair_w: 600,
    pair_l: 130,
    pair_fingers: 2,
    tail_w: 2000,
    tail_l: 1000,
    load_w: 800,
    load_l: 260,
    input_pin: (3400, 4600),
};

/// The flip-flop's clock buffer: loads narrower than the buffer's, so that the clock swings about
/// 0.4 VDD and the clock pair it drives steers the whole tail, and a pair of four wider fingers a
/// side, whose lower VGS keeps the tail saturated. The taller pair puts the input pins above the
/// drains' Via1 pads.
pub const CLOCK: Sizes = Sizes { pair_w: 1000, pair_fingers: 4, load_w: 700, input_pin: (4500, 5820), ..X1 };

pub const STEPS: i64 = 13;

/// Metal2 tracks of the pins.
const A_TRACK: i64 = 3;
const Y_N_TRACK: i64 = 5;
const Y_TRACK: i64 = 7;
const A_N_TRACK: i64 = 9;

/// Contact span on each tail bar, which keeps the bars' Metal1 clear of the S columns.
const TAIL_PAD: i64 = 700;

/// Output pin span, long enough to hold a Via2 on three Metal3 tracks.
const OUTPUT_PIN: (i64, i64) = (3900, 5900);

/// Height of the drains' Via1 above the pair's lower edge, below the input pins.
const DRAIN_VIA: i64 = 300;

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

    // pair S Y_N S .. Y S, A on the first half of the fingers and A_N on the second; its gate
    // endcaps keep the poly space from the tail's bars
    let pair_y = tail.activ().y1 + GAT_D.value + crate::devices::BAR_HEIGHT + GAT_B.value + GAT_C.value;
    let (columns, gates) = pair_chain(sizes);
    let mut pair = Strip::new(sizes.pair_w, 0, pair_y, Side::Above).chain(&columns, &gates);
    let last = columns.len() - 1;
    pair.x = centre - (pair.sd_x(last / 2) - pair.x);

    // a wide finger's lowest contact row brings its drains' Metal1 down near the bus
    let short = bus.1 + M1_B.value - pair.sd_metal(1).y0;
    if short > 0 {
        pair.y += short;
    }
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
    for i in (0..=last).step_by(2) {
        let column = pair.sd_metal(i);
        cell.rect(METAL1, Rect::new(column.x0, bus.0, column.x1, column.y1));
    }
    let left = tail.sd_metal(1).x0.min(pair.sd_metal(0).x0);
    let right = tail.sd_metal(3).x1.max(pair.sd_metal(last).x1);
    cell.rect(METAL1, Rect::new(left, bus.0, right, bus.1));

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

    // outputs: Via1 on each of the pair's drains, Metal2 from the outermost along them to its
    // track and up to the load's drain
    let low = pair.activ().y0 + DRAIN_VIA;
    let high = load.activ().cy();
    for (load_column, track, net) in [(1, Y_N_TRACK, "Y_N"), (3, Y_TRACK, "Y")] {
        let drains: Vec<usize> = (0..=last).filter(|&i| pair.columns[i] == net).collect();
        for &column in &drains {
            lone_via(&mut cell, VIA1, pair.sd_x(column), low, (true, false));
        }
        let xt = m2_x(track);
        let outer = drains.iter().map(|&i| pair.sd_x(i)).max_by_key(|&x| (x - xt).abs()).expect("a drain");
        let xb = load.sd_x(load_column);
        via(&mut cell, VIA1, xb, high, (false, false));
        m2_path(&mut cell, &[(outer, low), (xt, low), (xt, high), (xb, high)]);
        m2_pin(&mut cell, track, OUTPUT_PIN.0, OUTPUT_PIN.1, net);
    }

    // inputs: each gate bar's Metal1 carried out to its pin's track
    for (net, track) in [("A", A_TRACK), ("A_N", A_N_TRACK)] {
        let gate = pair.gate_metal_of(net);
        let x = m2_x(track);
        cell.rect(METAL1, Rect::new(gate.x0.min(x), gate.y0, gate.x1.max(x), gate.y1));
        via(&mut cell, VIA1, x, gate.cy(), (true, false));
        assert!(sizes.input_pin.0 <= gate.cy() && gate.cy() <= sizes.input_pin.1);
        m2_pin(&mut cell, track, sizes.input_pin.0, sizes.input_pin.1, net);
    }

    cell
}

/// Source/drain nets and gates of the pair: S and Y_N in turn under A, then S and Y under A_N.
fn pair_chain(sizes: &Sizes) -> (Vec<&'static str>, Vec<(i64, &'static str)>) {
    assert!(sizes.pair_fingers % 2 == 0, "a side's fingers share their drains in twos");
    let side = sizes.pair_fingers;
    let mut columns = vec!["S"];
    let mut gates = Vec::new();
    for (net, drain) in [("A", "Y_N"), ("A_N", "Y")] {
        for finger in 0..side {
            gates.push((sizes.pair_l, net));
            columns.push(if finger % 2 == 0 { drain } else { "S" });
        }
    }
    (columns, gates)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pins_sit_on_their_tracks_and_cross_three_metal3_tracks() {
        for sizes in [&X1, &CLOCK] {
            let cell = layout("b", sizes);
            let input = sizes.input_pin;
            for (net, track, span) in [("A", A_TRACK, input), ("A_N", A_N_TRACK, input), ("Y", Y_TRACK, OUTPUT_PIN), ("Y_N", Y_N_TRACK, OUTPUT_PIN)] {
                let label = cell.labels.iter().find(|l| l.text == net).unwrap_or_else(|| panic!("no label {net}"));
                assert_eq!(label.x, m2_x(track), "{net}");
                let reach = VN_A.value / 2 + MN_C1.value;
                let inside = (0..18).filter(|&k| m3_y(k) - reach >= span.0 && m3_y(k) + reach <= span.1).count();
                assert!(inside >= 3, "{net} crosses {inside} tracks");
            }
        }
    }

    #[test]
    fn pair_chains_alternate_sources_and_drains() {
        let (columns, gates) = pair_chain(&X1);
        assert_eq!(columns, ["S", "Y_N", "S", "Y", "S"]);
        assert_eq!(gates.iter().map(|g| g.1).collect::<Vec<_>>(), ["A", "A", "A_N", "A_N"]);
        let (columns, gates) = pair_chain(&CLOCK);
        assert_eq!(columns, ["S", "Y_N", "S", "Y_N", "S", "Y", "S", "Y", "S"]);
        assert_eq!(gates.iter().filter(|g| g.1 == "A").count(), 4);
    }

    #[test]
    fn tile_is_thirteen_pitches_wide() {
        let cell = layout("b", &X1);
        let boundary = cell.shapes.iter().find(|s| s.0 == PR_BOUNDARY).unwrap().1;
        assert_eq!(boundary.width(), STEPS * WIDTH_STEP);
    }
}
