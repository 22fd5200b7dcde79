use std::collections::BTreeMap;

use geom::{Cell, Rect, Transform};

use crate::cells::pin_shape;
use crate::devices::{rppd, Side, Strip};
use crate::layers::*;
use crate::lef::{boundary, port, Direction, Port, Use};
use crate::route::{
    choose_tracks, clashes, connect, landing_pad, nearest_free, reach_gates, strip_terminals, terminal, Landing, Terminal,
    GATE_REACH,
};
use crate::rules::*;
use crate::slice::*;

/// A device of cells/cml_bias.spice as one strip of `fingers` gates, each `width` by `length`,
/// whose source/drain columns alternate between the two nets of `ends` from the left.
struct Device {
    width: i64,
    length: i64,
    fingers: usize,
    ends: (&'static str, &'static str),
    gate: &'static str,
}

const fn mos(width: i64, length: i64, fingers: usize, ends: (&'static str, &'static str), gate: &'static str) -> Device {
    Device { width, length, fingers, ends, gate }
}

impl Device {
    fn columns(&self) -> Vec<&'static str> {
        (0..=self.fingers).map(|i| if i % 2 == 0 { self.ends.0 } else { self.ends.1 }).collect()
    }
}

// XM15, XM1, XM10, XM11, XM4, XM5, XM2, XM3, XM8, XM9, XM6, XM7, XM14, XM16 and XM17, left to
// right. Tails on VRFN take the buffer tail's 2.0 um fingers, so that their currents go by ratio.
// The 8 um devices of the level shift and of the pair on rep and target take three fingers of
// 2.665 um, 0.06% short, well inside the 1% that LVS allows.
const NMOS: &[Device] = &[
    mos(2000, 1000, 4, ("VSS", "VRFP"), "VRFN"),
    mos(2000, 1000, 8, ("VSS", "VRFN"), "VRFN"),
    mos(2000, 2000, 3, ("VSS", "tail_a"), "VRFN"),
    mos(2000, 2000, 2, ("VSS", "tail_b"), "VRFN"),
    mos(2000, 2000, 1, ("VSS", "f_vdd"), "VRFN"),
    mos(2000, 2000, 1, ("VSS", "f_off"), "VRFN"),
    mos(2665, 2000, 3, ("VDD", "f_vdd"), "VDD"),
    mos(2665, 2000, 3, ("VDD", "f_off"), "rep_off"),
    mos(2000, 500, 16, ("amp_d", "tail_b"), "f_vdd"),
    mos(2000, 500, 16, ("amp_x", "tail_b"), "f_off"),
    mos(2665, 1000, 3, ("amp_d", "tail_a"), "rep"),
    mos(2665, 1000, 3, ("amp_x", "tail_a"), "target"),
    mos(1500, 130, 2, ("VDD", "VRFP"), "amp_x"),
    mos(3000, 6000, 2, ("VSS", "VSS"), "amp_x"),
    mos(3000, 5000, 10, ("VSS", "VSS"), "VRFP"),
];
/// The NMOS strip that the PMOS row starts over: XM1, from which to XM5 every stub stays low.
const UNDER_PMOS: usize = 1;

// XM12 and XM13
const PMOS: &[Device] = &[mos(1000, 500, 24, ("VDD", "amp_d"), "amp_d"), mos(1000, 500, 24, ("VDD", "amp_x"), "amp_d")];

/// Tracks the amplifier's own nets would take, near their terminals.
const INNER: &[(&str, i64)] =
    &[("tail_a", 3), ("tail_b", 4), ("f_vdd", 5), ("f_off", 6), ("amp_d", 11), ("amp_x", 12)];

/// Copies of cml_buf_x1 in the replica, abutting from the tile's left edge.
const REPLICA: i64 = 8;

/// Each replica pin and its net, from `XrepN VDD target rep_off rep VRFP VRFN VDD VSS cml_buf_x1`;
/// VRFP, VRFN, VDD and VSS join by abutment.
const REPLICA_PINS: &[(&str, &str)] = &[("A", "VDD"), ("A_N", "target"), ("Y", "rep_off"), ("Y_N", "rep")];

/// R5, R4, R3, R2 and R1 as rows of the resistor block, bottom up with their left ends aligned:
/// height of the body, length, left net, right net, and whether the right head takes a stub. The
/// chain folds, so each inner node joins the head of the same net in the next row in Metal1. R1,
/// half as long, sits higher, so that its right head, over R2's body, keeps Sal.d from R2's
/// SalBlock.
const RESISTORS: &[(i64, i64, &str, &str, bool)] = &[
    (980, 16000, "VSS", "divider_2", false),
    (1660, 16000, "divider_1", "divider_2", false),
    (2340, 16000, "divider_1", "target", false),
    (3020, 16000, "VDD", "target", true),
    (3920, 8000, "VDD", "VRFN", true),
];
const RES_WIDTH: i64 = 500;

const STRIP_GAP: i64 = 600;
const SHIFT: i64 = 100;
const EDGE: i64 = 400;
/// From the VDD stub to the resistors' poly.
const RES_GAP: i64 = 500;

pub fn ports() -> Vec<Port> {
    vec![
        port("VRFP", Direction::Output, Use::Analog),
        port("VRFN", Direction::Output, Use::Analog),
        port("VDD", Direction::Inout, Use::Power),
        port("VSS", Direction::Inout, Use::Ground),
    ]
}

/// Metal3 track of each replica net, whose line runs over every copy and takes the net's pin in
/// each through a Via2. A track is free where its line keeps the Metal3 space from the buffer's
/// own Metal3. A Via2 wholly on the pin comes first. One whose pad overlaps the pin's end, and so
/// lengthens it, comes after, where the pad keeps the Metal2 space from all the buffer's Metal2
/// but the pin's own and the shapes that touch it.
fn replica_tracks(buffer: &Cell) -> BTreeMap<String, i64> {
    let width = boundary(&buffer.shapes).expect("the buffer's boundary").width();
    let of = |layer| buffer.shapes.iter().filter(move |s| s.0 == layer).map(|s| s.1);
    let free: Vec<i64> = (0..TRACKS)
        .filter(|&t| {
            let line = Rect::new(0, m3_y(t) - M3_WIDTH / 2, width, m3_y(t) + M3_WIDTH / 2);
            t != VRFN_TRACK && t != VRFP_TRACK && of(METAL3).all(|m| !m.grow(MN_B.value).overlaps(&line))
        })
        .collect();
    let mut choices = Vec::new();
    for &(pin_name, net) in REPLICA_PINS {
        let pin = pin_shape(buffer, pin_name);
        let touches = move |m: &Rect| m.x0 <= pin.x1 && pin.x0 <= m.x1 && m.y0 <= pin.y1 && pin.y0 <= m.y1;
        let lands = |inside: bool| {
            free.iter().copied().filter(move |&t| {
                let (pad, fit) = landing_pad(pin, t);
                let apart = || of(METAL2).all(|m| touches(&m) || !m.grow(MN_B.value).overlaps(&pad));
                fit == Some(inside) && (inside || apart())
            })
        };
        let tracks: Vec<i64> = lands(true).chain(lands(false)).collect();
        assert!(
            !tracks.is_empty(),
            "no free Metal3 track crosses the {pin_name} pin of {} (y {} to {} nm)",
            buffer.name,
            pin.y0,
            pin.y1
        );
        choices.push((net, tracks));
    }
    choose_tracks(&choices)
}

/// Metal3 track of every net: the replica's first, then each inner net on the free track nearest
/// the one it would take.
fn tracks(buffer: &Cell) -> BTreeMap<String, i64> {
    let mut tracks = replica_tracks(buffer);
    let mut taken: Vec<i64> = tracks.values().copied().chain([VRFN_TRACK, VRFP_TRACK]).collect();
    for &(net, preferred) in INNER {
        let track = nearest_free(preferred, &taken);
        taken.push(track);
        tracks.insert(net.to_string(), track);
    }
    tracks.insert("VRFN".to_string(), VRFN_TRACK);
    tracks.insert("VRFP".to_string(), VRFP_TRACK);
    tracks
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
    let gates = vec![(device.length, device.gate); device.fingers];
    Strip::new(device.width, x, y, side).chain(&device.columns(), &gates)
}

/// Strips left to right from `x`, each pushed right until its stubs clear every stub placed before.
fn row(
    devices: &[Device],
    kind: Kind,
    mut x: i64,
    direct: &str,
    tracks: &BTreeMap<String, i64>,
    placed: &mut Vec<Terminal>,
) -> Vec<Strip> {
    let mut strips = Vec::new();
    for device in devices {
        let mut s = strip(device, kind, x);
        loop {
            let mut trial = placed.clone();
            trial.extend(strip_terminals(&s, &[direct], true));
            if clashes(&trial, tracks).is_empty() {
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

pub fn layout(name: &str, buffer: &Cell) -> Cell {
    let tracks = tracks(buffer);
    let copy_width = boundary(&buffer.shapes).expect("the buffer's boundary").width();
    let replica_end = REPLICA * copy_width;

    // the replica's VDD line onto the rail, first in the amplifier
    let supply_x = replica_end + EDGE;
    let mut terminals = vec![terminal("VDD", supply_x, HEIGHT - RAIL / 2, true)];

    // resistor block next: its heads fix their stubs, and the transistor rows make way
    let head = RPPD_C.value + CNT_A.value + CNT_D.value;
    let body_x = supply_x + RES_GAP + head;
    let mut block = Cell::new("resistors");
    let mut heads: Vec<(usize, &str, Rect)> = Vec::new();
    for (level, &(y, length, left, right, stub)) in RESISTORS.iter().enumerate() {
        let (a, b) = rppd(&mut block, body_x, y, RES_WIDTH, length);
        if stub {
            terminals.push(terminal(right, b.cx(), b.cy(), true));
        }
        heads.push((level, left, a));
        heads.push((level, right, b));
    }
    // pSD across the gap that R1's lift leaves, which would be a notch
    let implants: Vec<Rect> = block.shapes.iter().filter(|s| s.0 == PSD).map(|s| s.1).collect();
    for pair in implants.windows(2) {
        let (low, high) = (pair[0], pair[1]);
        if low.y1 < high.y0 {
            block.rect(PSD, Rect::new(low.x0.max(high.x0), low.y1, low.x1.min(high.x1), high.y0));
        }
    }
    let res_end = block.shapes.iter().map(|s| s.1.x1).max().unwrap_or(body_x);

    let nmos = row(NMOS, Kind::N, res_end + STRIP_GAP, "VSS", &tracks, &mut terminals);
    let pmos = row(PMOS, Kind::P, nmos[UNDER_PMOS].x, "VDD", &tracks, &mut terminals);

    let needed = row_end(&nmos).max(row_end(&pmos)).max(res_end) + EDGE;
    let steps = (needed + WIDTH_STEP - 1) / WIDTH_STEP;
    let mut cell = frame(name, steps);
    ties(&mut cell, replica_end, steps * WIDTH_STEP);

    // replica
    let mut landings = Vec::new();
    for copy in 0..REPLICA {
        let dx = copy * copy_width;
        cell.place(&buffer.name, Transform::shift(dx, 0));
        for &(pin_name, net) in REPLICA_PINS {
            landings.push(Landing { net: net.to_string(), x: dx + pin_shape(buffer, pin_name).cx() });
        }
    }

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

    // resistors, with heads of one net in neighbouring rows joined and supply heads onto their rails
    cell.shapes.extend(block.shapes);
    for (i, &(level_a, net_a, a)) in heads.iter().enumerate() {
        for &(level_b, net_b, b) in &heads[i + 1..] {
            if net_a == net_b && a.x0 == b.x0 && level_a.abs_diff(level_b) == 1 {
                cell.rect(METAL1, a.union(&b));
            }
        }
        match net_a {
            "VSS" => cell.rect(METAL1, Rect::new(a.x0, RAIL - M1_A.value, a.x1, a.y1)),
            "VDD" => cell.rect(METAL1, Rect::new(a.x0, a.y0, a.x1, HEIGHT - RAIL + M1_A.value)),
            _ => {}
        }
    }

    connect(&mut cell, &terminals, &landings, &tracks, &["VRFN", "VRFP"]);
    cell
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::buf;

    fn buffer() -> Cell {
        buf::layout("cml_buf_x1", &buf::X1)
    }

    #[test]
    fn replica_nets_take_tracks_that_meet_their_pins() {
        let buffer = buffer();
        let chosen = replica_tracks(&buffer);
        for &(pin_name, net) in REPLICA_PINS {
            let track = chosen[net];
            assert!(![VRFN_TRACK, VRFP_TRACK].contains(&track));
            assert!(landing_pad(pin_shape(&buffer, pin_name), track).1.is_some(), "{net} on track {track}");
        }
        let mut all: Vec<i64> = chosen.values().copied().collect();
        all.sort();
        all.dedup();
        assert_eq!(all.len(), REPLICA_PINS.len());
    }

    #[test]
    #[should_panic(expected = "no free Metal3 track crosses the A_N pin")]
    fn a_pin_that_no_free_track_crosses_panics() {
        let mut buffer = buffer();
        let pin = pin_shape(&buffer, "A_N");
        // the pin shrunk to lie between two tracks
        let y = m3_y(9) + M3_PITCH / 2;
        for (layer, rect) in buffer.shapes.iter_mut() {
            if *layer == METAL2_PIN && *rect == pin {
                *rect = Rect::new(rect.x0, y - 20, rect.x1, y + 20);
            }
        }
        for label in buffer.labels.iter_mut().filter(|l| l.text == "A_N") {
            label.y = y;
        }
        replica_tracks(&buffer);
    }

    #[test]
    fn the_replica_abuts_from_the_left_edge() {
        let buffer = buffer();
        let cell = layout("cml_bias", &buffer);
        let width = boundary(&buffer.shapes).unwrap().width();
        let shifts: Vec<i64> = cell.instances.iter().map(|i| i.transform.dx).collect();
        assert_eq!(shifts, (0..REPLICA).map(|i| i * width).collect::<Vec<_>>());
        assert!(cell.instances.iter().all(|i| i.transform.dy == 0 && !i.transform.mirror_x));
    }

    #[test]
    fn every_replica_pin_has_its_via() {
        let buffer = buffer();
        let cell = layout("cml_bias", &buffer);
        let tracks = tracks(&buffer);
        let width = boundary(&buffer.shapes).unwrap().width();
        for copy in 0..REPLICA {
            for &(pin_name, net) in REPLICA_PINS {
                let x = copy * width + pin_shape(&buffer, pin_name).cx();
                let at = Rect::centred(x, m3_y(tracks[net]), VN_A.value, VN_A.value);
                assert!(cell.shapes.contains(&(VIA2, at)), "copy {copy} {pin_name}");
            }
        }
    }

    #[test]
    fn matched_pairs_are_alike() {
        let size = |d: &Device| (d.width, d.length, d.fingers);
        // XM4 and XM5, XM2 and XM3, XM8 and XM9, XM6 and XM7
        for (a, b) in [(4, 5), (6, 7), (8, 9), (10, 11)] {
            assert_eq!(size(&NMOS[a]), size(&NMOS[b]), "strips {a} and {b}");
        }
        assert_eq!(size(&PMOS[0]), size(&PMOS[1]));
    }
}
