use std::collections::BTreeMap;

use geom::{Cell, Rect};

use crate::devices::{rppd, Side, Strip, RPPD_HEAD};
use crate::layers::*;
use crate::lef::{port, Direction, Port, Use};
use crate::route::{clashes, connect, reach_gates, strip_terminals, terminal, Terminal, GATE_REACH, STUB_PITCH};
use crate::rules::*;
use crate::slice::*;

/// A device of cells/cml_bias.spice as a strip: name, fingers' width and length, source/drain
/// nets in order, gate net.
struct Device {
    width: i64,
    length: i64,
    columns: &'static [&'static str],
    gate: &'static str,
}

const fn mos(width: i64, length: i64, columns: &'static [&'static str], gate: &'static str) -> Device {
    Device { width, length, columns, gate }
}

// M1, M5, M3, M4, M6, M7, M8, M13, M14 and the compensation M15, left to right
const NMOS: &[Device] = &[
    mos(1000, 250, &["VSS", "VRFN", "VSS"], "VRFN"),
    mos(1000, 250, &["VSS", "rep_tail", "VSS"], "VRFN"),
    mos(900, 130, &["rep", "rep_tail"], "VDD"),
    mos(900, 130, &["VDD", "rep_tail"], "target"),
    mos(500, 250, &["VSS", "amp_tail"], "VRFN"),
    mos(1000, 300, &["amp_tail", "mirror_a", "amp_tail", "mirror_a", "amp_tail"], "target"),
    mos(1000, 300, &["amp_tail", "mirror_b", "amp_tail", "mirror_b", "amp_tail"], "rep"),
    mos(900, 500, &["VSS", "sink"], "sink"),
    mos(1000, 500, &["VSS", "VRFP"], "sink"),
    mos(1000, 6000, &["VSS", "VSS", "VSS", "VSS", "VSS"], "VRFP"),
];

// M2, M9, M10, M11, M12
const PMOS: &[Device] = &[
    mos(1000, 130, &["VDD", "rep"], "VRFP"),
    mos(1000, 500, &["VDD", "mirror_a", "VDD"], "mirror_a"),
    mos(1000, 500, &["VDD", "mirror_b", "VDD"], "mirror_b"),
    mos(1000, 500, &["VDD", "sink", "VDD"], "mirror_a"),
    mos(1000, 500, &["VDD", "VRFP", "VDD"], "mirror_b"),
];

/// R1 to R5 in rows of the resistor band, each placed left to right in its row:
/// (row, left net, right net, which heads take a stub to the net's track). VSS heads lie below
/// VDD heads in the same column, so that their stubs, one going down and one up, never meet.
const RESISTORS: &[(usize, &str, &str, (bool, bool))] = &[
    (0, "VSS", "divider_2", (true, false)),
    (0, "divider_2", "divider_1", (false, false)),
    (1, "VDD", "target", (true, false)),
    (1, "target", "divider_1", (true, false)),
    (2, "VDD", "VRFN", (true, true)),
];
const RES_WIDTH: i64 = 500;
const RES_LENGTH: i64 = 16000;

const STRIP_GAP: i64 = 600;
const SHIFT: i64 = 100;
const EDGE: i64 = 400;
const RES_FIRST_ROW: i64 = 2600;
const RES_PITCH: i64 = 680;
const RES_GAP: i64 = 300;

/// Metal3 track of each inner net; VRFN and VRFP keep the slice's full-width tracks.
fn tracks() -> BTreeMap<String, i64> {
    [
        ("VRFN", VRFN_TRACK),
        ("VRFP", VRFP_TRACK),
        ("rep_tail", 4),
        ("amp_tail", 5),
        ("target", 6),
        ("rep", 7),
        ("divider_1", 8),
        ("divider_2", 9),
        ("sink", 11),
        ("mirror_a", 12),
        ("mirror_b", 13),
        ("VSS", 1),
        ("VDD", 16),
    ]
    .iter()
    .map(|(net, track)| (net.to_string(), *track))
    .collect()
}

pub fn ports() -> Vec<Port> {
    vec![
        port("VRFP", Direction::Output, Use::Analog),
        port("VRFN", Direction::Output, Use::Analog),
        port("VDD", Direction::Inout, Use::Power),
        port("VSS", Direction::Inout, Use::Ground),
    ]
}

#[derive(Clone, Copy)]
enum Kind {
    N,
    P,
}

fn strip(device: &Device, kind: Kind, x: i64) -> Strip {
    let (y, side) = match kind {
        Kind::N => (NMOS_FLOOR, Side::Above),
        Kind::P => (PMOS_CEILING - device.width, Side::Below),
    };
    let gates: Vec<(i64, &'static str)> = vec![(device.length, device.gate); device.columns.len() - 1];
    Strip::new(device.width, x, y, side).chain(device.columns, &gates)
}

/// Strips left to right, each pushed right until its stubs clear every stub placed before.
fn row(devices: &[Device], kind: Kind, direct: &str, placed: &mut Vec<Terminal>) -> Vec<Strip> {
    let tracks = tracks();
    let mut x = EDGE;
    let mut strips = Vec::new();
    for device in devices {
        let mut s = strip(device, kind, x);
        loop {
            let mut trial = placed.clone();
            trial.extend(strip_terminals(&s, &[direct], true));
            if clashes(&trial, &tracks).is_empty() {
                *placed = trial;
                break;
            }
            s.x += SHIFT;
        }
        x = s.activ().x1 + STRIP_GAP;
        strips.push(s);
    }
    strips
}

fn row_end(strips: &[Strip]) -> i64 {
    strips.iter().map(|s| s.activ().x1).max().unwrap_or(0) + GATE_REACH
}

pub fn layout(name: &str) -> Cell {
    let head = RPPD_C.value + CNT_A.value + CNT_D.value;
    let res_span = RES_LENGTH + 2 * head;

    // resistor band first: its heads fix their stubs, and the transistor rows make way
    let mut resistors = Vec::new();
    let mut terminals: Vec<Terminal> = Vec::new();
    let mut slot = [EDGE + head; 3];
    for &(r, left, right, (stub_left, stub_right)) in RESISTORS {
        let (x, y) = (slot[r], RES_FIRST_ROW + r as i64 * RES_PITCH);
        slot[r] += res_span + RES_GAP;
        let a = Rect::new(x - head, y, x - head + RPPD_HEAD, y + RES_WIDTH);
        let b = Rect::new(x + RES_LENGTH + head - RPPD_HEAD, y, x + RES_LENGTH + head, y + RES_WIDTH);
        for (stub, net, rect) in [(stub_left, left, a), (stub_right, right, b)] {
            if stub {
                terminals.push(terminal(net, rect.cx(), rect.cy(), true));
            }
        }
        resistors.push((x, y, left, right));
    }
    let pmos = row(PMOS, Kind::P, "VDD", &mut terminals);
    let nmos = row(NMOS, Kind::N, "VSS", &mut terminals);

    let res_end = slot.iter().max().copied().unwrap_or(0);
    let supply_x = row_end(&nmos).max(row_end(&pmos)).max(res_end) + STUB_PITCH;
    let needed = supply_x + STUB_PITCH + EDGE;
    let steps = (needed + WIDTH_STEP - 1) / WIDTH_STEP;
    let mut cell = tile(name, steps);

    for (strips, supply) in [(&nmos, "VSS"), (&pmos, "VDD")] {
        for s in strips.iter() {
            s.draw(&mut cell);
            reach_gates(&mut cell, s, true);
            for (i, net) in s.columns.iter().enumerate() {
                if *net == supply {
                    let column = s.sd_metal(i);
                    let (y0, y1) = if supply == "VSS" {
                        (RAIL - M1_A.value, column.y1)
                    } else {
                        (column.y0, HEIGHT - RAIL + M1_A.value)
                    };
                    cell.rect(METAL1, Rect::new(column.x0, y0, column.x1, y1));
                }
            }
        }
    }

    // heads of one net joined in Metal1 where they face each other
    let mut heads: Vec<(&str, Rect)> = Vec::new();
    for &(x, y, left, right) in &resistors {
        let (a, b) = rppd(&mut cell, x, y, RES_WIDTH, RES_LENGTH);
        heads.push((left, a));
        heads.push((right, b));
    }
    for i in 0..heads.len() {
        for j in i + 1..heads.len() {
            let ((net_a, a), (net_b, b)) = (heads[i], heads[j]);
            let beside = a.y0 == b.y0 && (a.x0 - b.x0).abs() <= RES_GAP + 2 * head;
            let above = a.x0 == b.x0 && (a.y0 - b.y0).abs() == RES_PITCH;
            if net_a == net_b && (beside || above) {
                cell.rect(METAL1, a.union(&b));
            }
        }
    }

    // supplies onto their tracks from the rails, at the tile's right end
    terminals.push(terminal("VSS", supply_x, RAIL / 2, true));
    terminals.push(terminal("VDD", supply_x + STUB_PITCH, HEIGHT - RAIL / 2, true));

    connect(&mut cell, &terminals, &[], &tracks(), &["VRFN", "VRFP"]);
    cell
}
