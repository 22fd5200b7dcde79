//! Terminal-to-track wiring inside a tile: every terminal drops a Via1 and a vertical Metal2 stub
//! onto its net's horizontal Metal3 track, and each track runs across its net's stubs.

use std::collections::BTreeMap;

use geom::{Cell, Rect};

use crate::devices::{lone_via, snap, via, Strip};
use crate::layers::*;
use crate::rules::*;
use crate::slice::{m2_path, m3_y, HEIGHT, M2_WIDTH, M3_WIDTH, TRACKS};

/// A point on Metal1 that joins a net; `m1_along_x` sets the way its Via1's Metal1 endcap points.
#[derive(Clone, Debug, PartialEq)]
pub struct Terminal {
    pub net: String,
    pub x: i64,
    pub y: i64,
    pub m1_along_x: bool,
}

pub fn terminal(net: &str, x: i64, y: i64, m1_along_x: bool) -> Terminal {
    Terminal { net: net.to_string(), x, y, m1_along_x }
}

/// How far past a strip's Activ its gate's Via1 sits, clear of the last column's stub.
pub const GATE_REACH: i64 = 300;

fn gate_x(strip: &Strip, right: bool) -> i64 {
    let activ = strip.activ();
    if right { activ.x1 + GATE_REACH } else { activ.x0 - GATE_REACH }
}

/// Via1 points of a strip: one per source/drain column not in `direct`, and one for each gate
/// run at the end of its Metal1, which `reach_gates` carries `GATE_REACH` past the strip's Activ.
pub fn strip_terminals(strip: &Strip, direct: &[&str], gate_right: bool) -> Vec<Terminal> {
    let activ = strip.activ();
    let mut out = Vec::new();
    for (i, net) in strip.columns.iter().enumerate() {
        if !direct.contains(net) {
            out.push(terminal(net, strip.sd_x(i), snap(activ.cy()), false));
        }
    }
    for (first, last, net) in strip.runs() {
        let gate = strip.gate_metal(first, last);
        out.push(terminal(net, gate_x(strip, gate_right), gate.cy(), true));
    }
    out
}

pub fn reach_gates(cell: &mut Cell, strip: &Strip, gate_right: bool) {
    let x = gate_x(strip, gate_right);
    for (first, last, _) in strip.runs() {
        let gate = strip.gate_metal(first, last);
        cell.rect(METAL1, Rect::new(gate.x0.min(x), gate.y0, gate.x1.max(x), gate.y1));
    }
}

/// Via1, Metal2 stub and Via2 of a terminal down or up to the Metal3 line at `y3`.
fn draw_stub(cell: &mut Cell, t: &Terminal, y3: i64) {
    if t.m1_along_x {
        via(cell, VIA1, t.x, t.y, (true, false));
    } else {
        // a short source/drain column alone can fall under Metal1's least area
        lone_via(cell, VIA1, t.x, t.y, (false, false));
    }
    via(cell, VIA2, t.x, y3, (false, true));
    // a short stub grows upward to the least area, or downward where the upper edge stops it
    let (low, high) = (t.y.min(y3), t.y.max(y3));
    let least = MN_D.value / M2_WIDTH - M2_WIDTH;
    let top = HEIGHT - MN_B.value / 2 - M2_WIDTH / 2;
    let high = if high - low < least { (low + least).min(top.max(high)) } else { high };
    let low = low.min(high - least);
    cell.rect(METAL2, Rect::new(t.x - M2_WIDTH / 2, low - M2_WIDTH / 2, t.x + M2_WIDTH / 2, high + M2_WIDTH / 2));
}

/// The box of all the Metal2 that a terminal's stub draws, via pads and least-area lengths included.
pub fn stub_metal(t: &Terminal, y3: i64) -> Rect {
    let mut scratch = Cell::new("stub");
    draw_stub(&mut scratch, t, y3);
    scratch.shapes.iter().filter(|s| s.0 == METAL2).map(|s| s.1).reduce(|a, b| a.union(&b)).expect("a stub draws Metal2")
}

/// Stubs that would come closer than the Metal2 space, as pairs of indices.
pub fn clashes(terminals: &[Terminal], tracks: &BTreeMap<String, i64>) -> Vec<(usize, usize)> {
    let metal: Vec<Rect> = terminals.iter().map(|t| stub_metal(t, m3_y(tracks[&t.net]))).collect();
    let mut out = Vec::new();
    for i in 0..terminals.len() {
        for j in i + 1..terminals.len() {
            let (a, b) = (&terminals[i], &terminals[j]);
            if a.net == b.net && a.x == b.x {
                continue;
            }
            if metal[i].grow(MN_B.value).overlaps(&metal[j]) {
                out.push((i, j));
            }
        }
    }
    out
}

/// A Metal2 pin of a placed cell at `x` that its net's Metal3 line takes up through a Via2 alone.
#[derive(Clone, Debug, PartialEq)]
pub struct Landing {
    pub net: String,
    pub x: i64,
}

/// Draws every stub, landing and track. Panics on a clash or a net with no track, which are
/// layout faults.
pub fn connect(
    cell: &mut Cell,
    terminals: &[Terminal],
    landings: &[Landing],
    tracks: &BTreeMap<String, i64>,
    full_width: &[&str],
) {
    for net in terminals.iter().map(|t| &t.net).chain(landings.iter().map(|l| &l.net)) {
        assert!(tracks.contains_key(net), "{}: net {net} has no Metal3 track", cell.name);
    }
    let bad = clashes(terminals, tracks);
    assert!(
        bad.is_empty(),
        "{}: Metal2 stubs too close: {:?}",
        cell.name,
        bad.iter().map(|&(i, j)| (&terminals[i], &terminals[j])).collect::<Vec<_>>()
    );
    let mut reach: BTreeMap<&str, (i64, i64)> = BTreeMap::new();
    let mut widen = |net: &str, x: i64| {
        let net = tracks.get_key_value(net).expect("net with a track").0.as_str();
        let entry = reach.entry(net).or_insert((x, x));
        entry.0 = entry.0.min(x);
        entry.1 = entry.1.max(x);
    };
    for t in terminals {
        draw_stub(cell, t, m3_y(tracks[&t.net]));
        widen(&t.net, t.x);
    }
    for landing in landings {
        via(cell, VIA2, landing.x, m3_y(tracks[&landing.net]), (false, true));
        widen(&landing.net, landing.x);
    }
    for (net, (x0, x1)) in reach {
        if full_width.contains(&net) {
            continue;
        }
        let y3 = m3_y(tracks[net]);
        let end = VN_A.value / 2 + VN_C1.value;
        let length = (x1 - x0 + 2 * end).max(MN_D.value / M3_WIDTH + GRID.value);
        let x0 = (x0 + x1) / 2 - length / 2;
        cell.rect(METAL3, Rect::new(x0, y3 - M3_WIDTH / 2, x0 + length, y3 + M3_WIDTH / 2));
    }
}

/// The Metal2 pad of a Via2 on `track` over a vertical pin, if it joins the pin: `Some(true)`
/// where the pad lies wholly on the pin, `Some(false)` where it only overlaps the pin's end and
/// so lengthens it.
pub fn landing_pad(pin: Rect, track: i64) -> (Rect, Option<bool>) {
    let pad = Rect::centred(pin.cx(), m3_y(track), VN_A.value + 2 * VN_C.value, VN_A.value + 2 * VN_C1.value);
    let fit = if pin.y0 <= pad.y0 && pad.y1 <= pin.y1 {
        Some(true)
    } else if pad.y0 < pin.y1 && pin.y0 < pad.y1 {
        Some(false)
    } else {
        None
    };
    (pad, fit)
}

/// One Metal3 track for each net, no two alike, from the tracks each net may take in its order of
/// preference. Panics, naming the nets, where no choice fits.
pub fn choose_tracks(choices: &[(&str, Vec<i64>)]) -> BTreeMap<String, i64> {
    fn search(choices: &[(&str, Vec<i64>)], taken: &mut Vec<i64>) -> bool {
        let Some(((_, tracks), rest)) = choices.split_first() else { return true };
        for &track in tracks {
            if !taken.contains(&track) {
                taken.push(track);
                if search(rest, taken) {
                    return true;
                }
                taken.pop();
            }
        }
        false
    }
    for (net, tracks) in choices {
        assert!(!tracks.is_empty(), "no free Metal3 track crosses the pin of {net}");
    }
    let mut taken = Vec::new();
    assert!(
        search(choices, &mut taken),
        "the pins of {} cross too few free Metal3 tracks for one each: {:?}",
        choices.iter().map(|c| c.0).collect::<Vec<_>>().join(", "),
        choices
    );
    choices.iter().zip(taken).map(|((net, _), track)| (net.to_string(), track)).collect()
}

/// The free track nearest `preferred`, the lower one of two as near.
pub fn nearest_free(preferred: i64, taken: &[i64]) -> i64 {
    (0..TRACKS)
        .filter(|t| !taken.contains(t))
        .min_by_key(|t| ((t - preferred).abs(), *t))
        .expect("a free Metal3 track")
}

/// Via1 from Metal1 at (x, y1), Metal2 down or up to the track, and Via2 onto the Metal3 track line.
/// The Metal2 reaches past the far via where the run alone would be under the least area.
pub fn to_track(cell: &mut Cell, x: i64, y1: i64, track: i64, m1_along_x: bool) {
    let y3 = m3_y(track);
    via(cell, VIA1, x, y1, (m1_along_x, false));
    via(cell, VIA2, x, y3, (false, true));
    let least = MN_D.value / M2_WIDTH - M2_WIDTH;
    let y_end = if (y3 - y1).abs() >= least { y3 } else if y3 >= y1 { y1 + least } else { y1 - least };
    m2_path(cell, &[(x, y1), (x, y_end)]);
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Least centre distance of two parallel Metal2 stubs.
    const STUB_PITCH: i64 = M2_WIDTH + MN_B.value;

    fn tracks() -> BTreeMap<String, i64> {
        [("a", 5), ("b", 8), ("c", 12)].iter().map(|(n, t)| (n.to_string(), *t)).collect()
    }

    #[test]
    fn near_stubs_on_overlapping_spans_clash() {
        let ts = vec![terminal("a", 0, 1000, false), terminal("b", 400, 1200, false)];
        assert_eq!(clashes(&ts, &tracks()), vec![(0, 1)]);
    }

    #[test]
    fn stubs_one_pitch_apart_pass() {
        let ts = vec![terminal("a", 0, 1000, false), terminal("b", STUB_PITCH, 1200, false)];
        assert!(clashes(&ts, &tracks()).is_empty());
        let ts = vec![terminal("a", 0, 1000, false), terminal("b", STUB_PITCH - 5, 1200, false)];
        assert_eq!(clashes(&ts, &tracks()).len(), 1);
    }

    #[test]
    fn stubs_far_apart_in_y_pass() {
        // a runs from y 1000 to track 5 (2310); c from 7000 down to track 12 (5250)
        let ts = vec![terminal("a", 0, 1000, false), terminal("c", 0, 7000, false)];
        assert!(clashes(&ts, &tracks()).is_empty());
    }

    #[test]
    #[should_panic(expected = "no Metal3 track")]
    fn net_without_track_panics() {
        let mut cell = Cell::new("t");
        connect(&mut cell, &[terminal("z", 0, 0, false)], &[], &tracks(), &[]);
    }

    #[test]
    fn one_track_line_per_net() {
        let mut cell = Cell::new("t");
        let ts = vec![terminal("a", 0, 1000, false), terminal("a", 3000, 1000, false), terminal("b", 1500, 1000, false)];
        connect(&mut cell, &ts, &[], &tracks(), &[]);
        let metal3: Vec<&Rect> = cell.shapes.iter().filter(|s| s.0 == METAL3).map(|s| &s.1).collect();
        let line_a = metal3.iter().find(|r| r.width() > 3000).expect("a's track line");
        assert_eq!(line_a.cy(), m3_y(5));
    }

    #[test]
    fn lone_via_pads_count_in_a_clash() {
        // the Via1 pads stand 310 nm apart, but a's lone pad reaches 225 nm further up
        let ts = vec![terminal("a", 0, 3000, false), terminal("c", 300, 3600, false)];
        assert_eq!(clashes(&ts, &tracks()), vec![(0, 1)]);
    }

    #[test]
    fn short_stubs_count_their_least_area_length() {
        // a's stub runs 100 nm to its track and grows 520 nm upward from the lower via
        let a = terminal("a", 0, m3_y(5) - 100, true);
        let metal = stub_metal(&a, m3_y(5));
        assert!(metal.area() >= MN_D.value);
        assert_eq!(metal.y1, a.y + 520 + M2_WIDTH / 2);
    }

    #[test]
    fn landing_lines_reach_the_pins() {
        let mut cell = Cell::new("t");
        let landings = [Landing { net: "b".into(), x: -5000 }];
        connect(&mut cell, &[terminal("b", 1500, 1000, false)], &landings, &tracks(), &[]);
        let line = cell.shapes.iter().find(|s| s.0 == METAL3 && s.1.width() > 6000).expect("b's line").1;
        assert!(line.x0 < -5000 && line.x1 > 1500 && line.cy() == m3_y(8));
        assert_eq!(cell.shapes.iter().filter(|s| s.0 == VIA2).count(), 2);
    }

    #[test]
    fn pads_on_a_pin_or_over_its_end() {
        let pin = Rect::new(1100, 3580, 1300, 4380);
        assert_eq!(landing_pad(pin, 9).1, Some(true));
        assert_eq!(landing_pad(pin, 8).1, Some(false));
        assert_eq!(landing_pad(pin, 10).1, Some(false));
        assert_eq!(landing_pad(pin, 7).1, None);
        assert_eq!(landing_pad(pin, 8).0, Rect::new(1100, 3425, 1300, 3715));
    }

    #[test]
    fn each_net_takes_its_first_track_left_free() {
        let chosen = choose_tracks(&[("A", vec![9, 8, 10]), ("A_N", vec![9, 8, 10]), ("Y", vec![7, 8, 9])]);
        assert_eq!((chosen["A"], chosen["A_N"], chosen["Y"]), (9, 8, 7));
    }

    #[test]
    fn an_earlier_net_gives_way_to_a_later_one() {
        let chosen = choose_tracks(&[("A", vec![9, 8]), ("A_N", vec![9])]);
        assert_eq!((chosen["A"], chosen["A_N"]), (8, 9));
    }

    #[test]
    #[should_panic(expected = "no free Metal3 track crosses the pin of A_N")]
    fn a_pin_without_a_track_panics() {
        choose_tracks(&[("A", vec![9]), ("A_N", vec![])]);
    }

    #[test]
    #[should_panic(expected = "too few free Metal3 tracks")]
    fn two_pins_on_one_track_panic() {
        choose_tracks(&[("A", vec![9]), ("A_N", vec![9])]);
    }

    #[test]
    fn nearest_free_track_steps_aside() {
        assert_eq!(nearest_free(5, &[2, 15]), 5);
        assert_eq!(nearest_free(5, &[5]), 4);
        assert_eq!(nearest_free(0, &[0, 1]), 2);
    }
}
