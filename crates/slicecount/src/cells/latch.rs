use std::collections::BTreeMap;
use std::ops::RangeInclusive;

use geom::{Cell, Rect};

use crate::devices::{snap, via, Side, Strip};
use crate::layers::*;
use crate::lef::{port, Direction, Port, Use};
use crate::route::{connect, terminal, to_track, Landing};
use crate::rules::*;
use crate::slice::*;

pub const STEPS: i64 = 24;

/// Metal3 tracks on which the latch draws nothing, so that the cells built from it run lines
/// across it there.
pub const FREE_TRACKS: RangeInclusive<i64> = 7..=12;

/// Finger width and length in nm of the pairs, the tail and the loads of cells/cml_latch.spice.
const PAIR: (i64, i64) = (1200, 130);
const TAIL: (i64, i64) = (2000, 1000);
const LOAD: (i64, i64) = (840, 260);

/// Contact span on each tail bar, which keeps the bars' Metal1 clear of the tail columns.
const TAIL_PAD: i64 = 700;

/// Metal3 tracks of the latch's own nets. The clock strip's first gate run goes out to the pin at
/// the left end, its second to the one at the right end.
const TAIL_TRACK: i64 = 1;
const END_TRACKS: [i64; 2] = [6, 5];
const Q_TRACK: i64 = 13;
const Q_N_TRACK: i64 = 14;

/// A top-row pin stands this far off the middle source column of its gate run, toward the
/// strip's middle: 450 nm from the drain Metal2 on that side and 570 from the other.
const PIN_SHIFT: i64 = 60;

/// From each load's drain to its VRFP via, clear of the drain's Metal2 run to Q or Q_N.
const VRFP_REACH: i64 = 500;

/// Half the height of a Via2's Metal2 pad, from the track it sits on.
const LANDING_REACH: i64 = VN_A.value / 2 + MN_C1.value;

pub fn ports() -> Vec<Port> {
    vec![
        port("D", Direction::Input, Use::Signal),
        port("D_N", Direction::Input, Use::Signal),
        port("CLK", Direction::Input, Use::Signal),
        port("CLK_N", Direction::Input, Use::Signal),
        port("Q", Direction::Output, Use::Signal),
        port("Q_N", Direction::Output, Use::Signal),
        port("VRFP", Direction::Input, Use::Analog),
        port("VRFN", Direction::Input, Use::Analog),
        port("VDD", Direction::Inout, Use::Power),
        port("VSS", Direction::Inout, Use::Ground),
    ]
}

/// `count` fingers of the pair size on `first`, then as many on `second`.
fn halves(count: usize, first: &'static str, second: &'static str) -> Vec<(i64, &'static str)> {
    std::iter::repeat(first).take(count).chain(std::iter::repeat(second).take(count)).map(|net| (PAIR.1, net)).collect()
}

/// Fingers a side of the clock pair, and of the sample and hold pairs, as in cells/cml_latch.spice.
const CLOCK_FINGERS: usize = 4;
const STACK_FINGERS: usize = 3;

/// Every strip, placed. The bottom row holds the two halves of the tail with the clock strip
/// between them; the top row, the sample and hold strips over them; the loads sit in the PMOS band.
struct Plan {
    tails: [Strip; 2],
    clock: Strip,
    sample: Strip,
    hold: Strip,
    loads: [Strip; 2],
}

/// Where the pin of a top-row gate run stands: over the source column inside the run nearest its
/// middle, since the drain columns carry Metal2 up to the outputs.
fn pin_x(strip: &Strip, first: usize, last: usize) -> i64 {
    let centre = (first + last + 1) as i64;
    let middle = (first + 1..=last)
        .filter(|&i| !OUTPUTS.contains(&strip.columns[i]))
        .min_by_key(|&i| (2 * i as i64 - centre).abs())
        .expect("a source column inside the run");
    let toward = if 2 * middle < strip.columns.len() - 1 { PIN_SHIFT } else { -PIN_SHIFT };
    strip.sd_x(middle) + toward
}

const OUTPUTS: [&str; 2] = ["Q", "Q_N"];

/// The Metal2 track nearest `x`, the lower one of two as near.
fn nearest_track(x: i64) -> i64 {
    let below = (x - M2_OFFSET).div_euclid(M2_TRACK);
    if x - m2_x(below) <= m2_x(below + 1) - x { below } else { below + 1 }
}

fn plan() -> Plan {
    let width = STEPS * WIDTH_STEP;

    let mut clock = Strip::new(PAIR.0, 0, NMOS_FLOOR, Side::Above).chain(
        &["tail", "sample", "tail", "sample", "tail", "hold", "tail", "hold", "tail"],
        &halves(CLOCK_FINGERS, "CLK", "CLK_N"),
    );
    // tail halves of two fingers, a bar to each finger, their contacts as near the Activ as Cnt.e
    // allows so that a 1.2 um strip fits over the bars
    let mut tails = [0, 1].map(|_| {
        let mut tail =
            Strip::new(TAIL.0, 0, NMOS_FLOOR, Side::Above).chain(&["VSS", "tail", "VSS"], &[(TAIL.1, "VRFN"); 2]);
        tail.split = true;
        tail.bar_span = Some(TAIL_PAD);
        tail.bar_gap = CNT_E.value;
        tail
    });

    // top row over the tail's bars; its own bars reach 50 nm into the NWell, so their contacts
    // too sit at Cnt.e, below the well
    let top_y = tails[0].bar(0, 0).y1 + GAT_B.value + GAT_C.value;
    // odd finger counts put the outputs at the strip's ends, with one source column shared by
    // both halves
    let mut sample = Strip::new(PAIR.0, 0, top_y, Side::Above).chain(
        &["Q_N", "sample", "Q_N", "sample", "Q", "sample", "Q"],
        &halves(STACK_FINGERS, "D", "D_N"),
    );
    let mut hold = Strip::new(PAIR.0, 0, top_y, Side::Above).chain(
        &["Q_N", "hold", "Q_N", "hold", "Q", "hold", "Q"],
        &halves(STACK_FINGERS, "Q", "Q_N"),
    );
    sample.bar_gap = CNT_E.value;
    hold.bar_gap = CNT_E.value;
    let over = sample.activ().y1 - NMOS_CEILING;
    assert!(over <= 0, "the top row ends {over} nm over the NMOS band");

    // bottom row centred in the tile, its strips Act.b apart
    let row = 2 * tails[0].activ().width() + clock.activ().width() + 2 * ACT_B.value;
    tails[0].x = snap((width - row) / 2);
    clock.x = tails[0].activ().x1 + ACT_B.value;
    tails[1].x = clock.activ().x1 + ACT_B.value;

    // hold strip a whole number of Metal2 pitches past the sample strip, so that the pins of both
    // land on tracks, and the gap between them as near the clock strip's middle column as that allows
    let step = (sample.activ().width() + ACT_B.value + M2_TRACK - 1) / M2_TRACK * M2_TRACK;
    let (first, last, _) = sample.runs()[0];
    let pin_offset = pin_x(&sample, first, last);
    let gap_middle = (sample.sd_x(sample.columns.len() - 1) + step + hold.sd_x(0)) / 2;
    let ideal = clock.sd_x(clock.columns.len() / 2) - gap_middle;
    sample.x = m2_x(nearest_track(ideal + pin_offset)) - pin_offset;
    hold.x = sample.x + step;

    // each load's drain straight over the outer drain of its net, whose Metal2 runs on up to it
    let loads = [(&sample, 0, "Q_N"), (&hold, 6, "Q")].map(|(strip, column, net)| {
        assert_eq!(strip.columns[column], net);
        let mut load = Strip::new(LOAD.0, 0, PMOS_CEILING - LOAD.0, Side::Below)
            .chain(&["VDD", net, "VDD"], &[(LOAD.1, "VRFP"); 2]);
        load.x = strip.sd_x(column) - (load.sd_x(1) - load.x);
        load
    });
    assert!(loads[0].activ().x1 + ACT_B.value <= loads[1].x);

    Plan { tails, clock, sample, hold, loads }
}

pub fn layout(name: &str) -> Cell {
    let mut cell = tile(name, STEPS);
    let Plan { tails, clock, sample, hold, loads } = plan();
    for strip in tails.iter().chain([&clock, &sample, &hold]).chain(loads.iter()) {
        strip.draw(&mut cell);
    }

    // supplies
    for tail in &tails {
        for i in [0, 2] {
            let column = tail.sd_metal(i);
            cell.rect(METAL1, Rect::new(column.x0, RAIL - M1_A.value, column.x1, column.y1));
        }
    }
    for load in &loads {
        for i in [0, 2] {
            let column = load.sd_metal(i);
            cell.rect(METAL1, Rect::new(column.x0, column.y0, column.x1, HEIGHT - RAIL + M1_A.value));
        }
    }

    // bias gates onto their tracks
    for tail in &tails {
        for (first, last, _) in tail.runs() {
            let gate = tail.gate_metal(first, last);
            to_track(&mut cell, gate.cx(), gate.cy(), VRFN_TRACK, true);
        }
    }
    // each VRFP via outward of its load, away from the pins over the strips
    for (load, outward) in loads.iter().zip([-1, 1]) {
        let gate = load.gate_metal_of("VRFP");
        let x = load.sd_x(1) + outward * VRFP_REACH;
        cell.rect(METAL1, Rect::new(gate.x0.min(x), gate.y0, gate.x1.max(x), gate.y1));
        to_track(&mut cell, x, gate.cy(), VRFP_TRACK, true);
    }

    // sample and hold: a Metal1 bus under each top-row strip, between the tail's VRFN pads and the
    // drain columns; its source columns reach down to it and the clock strip's rise to it on Metal2
    let tail_pad_top = tails[0].gate_metal(0, 0).cy() + V1_A.value / 2 + V1_C.value;
    let bus = (tail_pad_top + M1_B.value, tail_pad_top + M1_B.value + M1_A.value);
    assert!(bus.1 + M1_B.value <= sample.sd_metal(1).y0);
    let column_top = clock.sd_metal(0).y1;
    let riser = (column_top - M1_C1.value - CNT_A.value / 2, bus.1 - V1_A.value / 2 - V1_C.value);
    let riser_top = riser.1 + V1_A.value / 2 + MN_C1.value;
    let mut buses = Vec::new();
    for (strip, net) in [(&sample, "sample"), (&hold, "hold")] {
        let mut reach = (i64::MAX, i64::MIN);
        for (i, _) in strip.columns.iter().enumerate().filter(|c| *c.1 == net) {
            let column = strip.sd_metal(i);
            cell.rect(METAL1, Rect::new(column.x0, bus.0, column.x1, column.y0));
            reach = (reach.0.min(column.x0), reach.1.max(column.x1));
        }
        for (i, _) in clock.columns.iter().enumerate().filter(|c| *c.1 == net) {
            let x = clock.sd_x(i);
            via(&mut cell, VIA1, x, riser.0, (false, false));
            let (pad, _) = via(&mut cell, VIA1, x, riser.1, (true, false));
            m2_path(&mut cell, &[(x, riser.0), (x, riser.1)]);
            reach = (reach.0.min(pad.x0), reach.1.max(pad.x1));
        }
        let line = Rect::new(reach.0, bus.0, reach.1, bus.1);
        cell.rect(METAL1, line);
        buses.push(line);
    }
    assert!(buses[0].x1 + M1_B.value <= buses[1].x0, "the sample and hold buses meet");

    let mut tracks: BTreeMap<String, i64> =
        [("tail", TAIL_TRACK), ("Q", Q_TRACK), ("Q_N", Q_N_TRACK)].iter().map(|&(n, t)| (n.to_string(), t)).collect();
    let mut terminals = Vec::new();
    let mut landings = Vec::new();

    // tail node: each tail column down from its lowest contact to the tail track
    for strip in [&tails[0], &clock, &tails[1]] {
        for (i, net) in strip.columns.iter().enumerate().filter(|c| *c.1 == "tail") {
            let y = strip.sd_metal(i).y0 + M1_C1.value + CNT_A.value / 2;
            terminals.push(terminal(net, strip.sd_x(i), y, false));
        }
    }

    // clock strip gates: a stub up from the middle of each run to its track, and on to a pin at
    // the tile's end, on the track nearest the end tail bar's VRFN stub but clear of it
    let clear = M2_WIDTH + MN_B.value;
    let left_stub = tails[0].gate_metal(0, 0).cx();
    let right_stub = tails[1].gate_metal(1, 1).cx();
    let ends = [
        (left_stub - clear - M2_OFFSET).div_euclid(M2_TRACK),
        (right_stub + clear - M2_OFFSET + M2_TRACK - 1).div_euclid(M2_TRACK),
    ];
    let band_top = m3_y(*FREE_TRACKS.end()) + LANDING_REACH;
    for (((first, last, net), track), end) in clock.runs().into_iter().zip(END_TRACKS).zip(ends) {
        let gate = clock.gate_metal(first, last);
        terminals.push(terminal(net, clock.sd_x((first + last + 1) / 2), gate.cy(), true));
        tracks.insert(net.to_string(), track);
        m2_pin(&mut cell, end, m3_y(track) - LANDING_REACH, band_top, net);
        landings.push(Landing { net: net.to_string(), x: m2_x(end) });
    }

    // top-row gates: a pin over each run through the free band, clear of the risers below, and on
    // up to the net's own track where it has one
    let floor = FREE_TRACKS
        .clone()
        .map(|t| m3_y(t) - LANDING_REACH)
        .find(|&y| y >= riser_top + MN_B.value)
        .expect("a free track above the risers");
    for strip in [&sample, &hold] {
        for (first, last, net) in strip.runs() {
            let x = pin_x(strip, first, last);
            assert_eq!((x - M2_OFFSET) % M2_TRACK, 0, "the {net} pin is off the Metal2 tracks");
            let gate = strip.gate_metal(first, last);
            assert!(gate.x0 <= x && x <= gate.x1);
            via(&mut cell, VIA1, x, gate.cy(), (true, false));
            let top = match tracks.get(net) {
                Some(&track) => {
                    landings.push(Landing { net: net.to_string(), x });
                    m3_y(track) + LANDING_REACH
                }
                None => band_top,
            };
            m2_pin(&mut cell, (x - M2_OFFSET) / M2_TRACK, floor, top, net);
        }
    }

    // outputs: every top-row drain up to its net's track, each load's drain down to it
    for strip in [&sample, &hold] {
        let y = snap(strip.activ().cy());
        for (i, net) in strip.columns.iter().enumerate().filter(|c| tracks.contains_key(*c.1)) {
            terminals.push(terminal(net, strip.sd_x(i), y, false));
        }
    }
    for load in &loads {
        terminals.push(terminal(load.columns[1], load.sd_x(1), snap(load.activ().cy()), false));
    }

    connect(&mut cell, &terminals, &landings, &tracks, &[]);
    cell
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::route::landing_pad;

    fn latch() -> Cell {
        layout("cml_latch")
    }

    #[test]
    fn no_metal3_comes_near_the_free_tracks() {
        let cell = latch();
        let width = STEPS * WIDTH_STEP;
        for track in FREE_TRACKS {
            let line = Rect::new(0, m3_y(track) - M3_WIDTH / 2, width, m3_y(track) + M3_WIDTH / 2);
            for (layer, shape) in cell.shapes.iter().filter(|s| s.0.number == METAL3.number) {
                assert!(!shape.grow(MN_B.value).overlaps(&line), "{layer} {shape:?} is too near track {track}");
            }
        }
    }

    #[test]
    fn signal_pins_sit_on_tracks_and_hold_three_free_landings() {
        let cell = latch();
        for net in ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N"] {
            let pin = crate::cells::pin_shape(&cell, net);
            assert_eq!(pin.width(), M2_WIDTH, "{net}");
            assert_eq!((pin.cx() - M2_OFFSET) % M2_TRACK, 0, "{net} is off the Metal2 tracks");
            let landings = FREE_TRACKS.filter(|&t| landing_pad(pin, t).1 == Some(true)).count();
            assert!(landings >= 3, "{net} holds a Via2 on {landings} free tracks");
        }
    }

    #[test]
    fn each_gate_run_has_the_pin_of_its_net() {
        let cell = latch();
        let plan = plan();
        for strip in [&plan.sample, &plan.hold] {
            for (first, last, net) in strip.runs() {
                let pin = crate::cells::pin_shape(&cell, net);
                let gate = strip.gate_metal(first, last);
                assert!(pin.x0 >= gate.x0 && pin.x1 <= gate.x1 && pin.y0 <= gate.y0 && pin.y1 >= gate.y1, "{net}");
                let cut = Rect::centred(pin.cx(), gate.cy(), V1_A.value, V1_A.value);
                assert!(cell.shapes.contains(&(VIA1, cut)), "no Via1 from the {net} gate to its pin");
            }
        }
        for ((_, _, net), track) in plan.clock.runs().into_iter().zip(END_TRACKS) {
            let pin = crate::cells::pin_shape(&cell, net);
            let cut = Rect::centred(pin.cx(), m3_y(track), VN_A.value, VN_A.value);
            assert!(cell.shapes.contains(&(VIA2, cut)), "the {net} pin takes no Via2 on track {track}");
        }
    }

    #[test]
    fn strips_keep_to_their_bands_and_the_tile() {
        let plan = plan();
        let width = STEPS * WIDTH_STEP;
        let nmos = plan.tails.iter().chain([&plan.clock, &plan.sample, &plan.hold]);
        for strip in nmos {
            let activ = strip.activ();
            assert!(activ.y0 >= NMOS_FLOOR && activ.y1 <= NMOS_CEILING, "{activ:?}");
            assert!(activ.x0 >= ACT_B.value / 2 && activ.x1 <= width - ACT_B.value / 2, "{activ:?}");
        }
        for load in &plan.loads {
            let activ = load.activ();
            assert!(activ.y0 >= PMOS_FLOOR && activ.y1 <= PMOS_CEILING, "{activ:?}");
        }
        let bar = plan.tails[0].bar(0, 0);
        let finger = plan.sample.activ().y0 - GAT_C.value;
        assert!(finger - bar.y1 >= GAT_B.value);
    }

    #[test]
    fn finger_sizes_and_counts_follow_the_schematic() {
        let plan = plan();
        let strips = plan.tails.iter().chain([&plan.clock, &plan.sample, &plan.hold]).chain(plan.loads.iter());
        let fingers: Vec<(i64, i64, &str)> =
            strips.flat_map(|s| s.fingers.iter().map(move |f| (s.width, f.0, f.1))).collect();
        let groups = [
            ("D", PAIR),
            ("D_N", PAIR),
            ("CLK", PAIR),
            ("CLK_N", PAIR),
            ("Q", PAIR),
            ("Q_N", PAIR),
            ("VRFN", TAIL),
            ("VRFP", LOAD),
        ];
        let mut total = 0;
        for (gate, (width, length)) in groups {
            let count = match gate {
                "D" | "D_N" | "Q" | "Q_N" => STACK_FINGERS,
                _ => 4,
            };
            let on: Vec<_> = fingers.iter().filter(|f| f.2 == gate).collect();
            assert_eq!(on, vec![&(width, length, gate); count], "{gate}");
            total += count;
        }
        assert_eq!(fingers.len(), total);
    }
}
