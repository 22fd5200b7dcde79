use geom::{Cell, Rect};

use crate::devices::{Side, Strip, BAR_CONT_GAP};
use crate::layers::*;
use crate::lef::{port, Direction, Port, Use};
use crate::rules::*;

/// Finger width and length in nm, and fingers, of each device of cells/cml2cmos.spice.
#[derive(Clone, Copy, Debug)]
pub struct Device {
    pub w: i64,
    pub l: i64,
    pub fingers: usize,
}

const fn device(w: i64, l: i64, fingers: usize) -> Device {
    Device { w, l, fingers }
}

/// XM1 and XM2, each.
pub const PAIR: Device = device(500, 130, 2);
/// XM3, one finger at each end of the pair.
pub const TAIL: Device = device(500, 500, 2);
/// XM4 and XM5, each.
pub const LOAD: Device = device(800, 130, 2);
/// XM6 to XM11 as (NMOS, PMOS) of the three inverters, input side first.
pub const INVERTERS: [(Device, Device); 3] = [
    (device(300, 130, 1), device(500, 130, 1)),
    (device(400, 130, 2), device(600, 130, 2)),
    (device(500, 130, 4), device(1000, 130, 3)),
];

pub const SITE: &str = "CoreSite";
pub const SITE_WIDTH: i64 = 480;
pub const HEIGHT: i64 = 3780;

/// Rails, ties, NWell and pSD take the kit cells' heights and reach past the side edges as
/// theirs do, so that they merge with a neighbour's.
pub const RAIL_HALF: i64 = 220;
const TIE_HALF: i64 = 150;
/// Left edge of the tie contact centred in every site, which a flip leaves in place.
const TIE_CONTACT: i64 = (SITE_WIDTH - CNT_A.value) / 2;
const PSD_TIE_HALF: i64 = 180;
const PSD_PMOS: (i64, i64) = (1760, 3600);
const PSD_OVERHANG: i64 = 70;
const WELL: (i64, i64) = (1750, 4170);
const NWELL_OVERHANG: i64 = 240;

/// Every NMOS Activ ends at this height; the gate bars lie above it.
const NMOS_TOP: i64 = 1260;
/// PMOS Activ bottoms: the mirror clears the o bus, the inverters' bars overlap the NMOS bars.
const LOAD_BOTTOM: i64 = 2300;
const INVERTER_PMOS_BOTTOM: i64 = 2070;

/// Left end of the first tail's Activ, where both input pins reach a Metal2 track with little widening.
const LEFT: i64 = 235;

/// Metal1 heights: the tail bus clears the VSS rail by M1.e, input pins rise from the NMOS bar
/// contacts high enough to take a Via1, and the o bus passes over them.
const S_BUS: (i64, i64) = (RAIL_HALF + M1_E.value, RAIL_HALF + M1_E.value + M1_A.value);
const N_PAD: (i64, i64) = (NMOS_TOP + BAR_CONT_GAP, NMOS_TOP + BAR_CONT_GAP + CNT_A.value);
const PIN_HEIGHT: i64 = 310;
const O_BUS: (i64, i64) = (N_PAD.0 + PIN_HEIGHT + M1_B.value, N_PAD.0 + PIN_HEIGHT + M1_B.value + M1_A.value);
/// The inverters' drain buses, each tall enough for a Via1 across it.
const Y_BUS: (i64, i64) = (N_PAD.0, N_PAD.0 + 260);

/// The tail gates rise in poly to a contact under the VDD rail, below the ntap by Cnt.e.
const RISER_CONTACT: i64 = HEIGHT - TIE_HALF - CNT_E.value - CNT_A.value;

/// Via1 with its Metal1 endcaps, as a router drops it on a pin from a Metal2 track.
pub const LANDING: (i64, i64) = (V1_A.value + 2 * V1_C.value, V1_A.value + 2 * V1_C1.value);

pub fn ports() -> Vec<Port> {
    vec![
        port("A", Direction::Input, Use::Signal),
        port("A_N", Direction::Input, Use::Signal),
        port("Y", Direction::Output, Use::Signal),
        port("VDD", Direction::Inout, Use::Power),
        port("VSS", Direction::Inout, Use::Ground),
    ]
}

fn alternate(supply: &'static str, output: &'static str, columns: usize) -> Vec<&'static str> {
    (0..columns).map(|i| if i % 2 == 0 { supply } else { output }).collect()
}

fn columns_of(strip: &Strip, net: &str) -> Vec<Rect> {
    (0..strip.columns.len()).filter(|&i| strip.columns[i] == net).map(|i| strip.sd_metal(i)).collect()
}

/// A pin shape with its label at (x, y), which must lie on no other pin shape of the net.
fn pin_at(cell: &mut Cell, shape: Rect, x: i64, y: i64, net: &str) {
    cell.rect(METAL1, shape);
    cell.rect(METAL1_PIN, shape);
    cell.label(METAL1_TEXT, x, y, net);
}

/// The nearest Metal2 track to `x`.
pub fn track_near(x: i64) -> i64 {
    (x + SITE_WIDTH / 2).div_euclid(SITE_WIDTH) * SITE_WIDTH
}

/// An input pin over a gate's contact, widened to hold a landing on the nearest track and, away
/// from the pair by `outward`, to Metal1's least area.
fn input_pad(gate: Rect, outward: i64) -> Rect {
    let track = track_near(gate.cx());
    let landing = Rect::new(track - LANDING.0 / 2, gate.y0, track + LANDING.0 / 2, gate.y0 + PIN_HEIGHT);
    let mut pad = gate.union(&landing);
    while pad.area() < M1_D.value {
        if outward < 0 {
            pad.x0 -= GRID.value;
        } else {
            pad.x1 += GRID.value;
        }
    }
    pad
}

fn frame(cell: &mut Cell, width: i64) {
    cell.rect(PR_BOUNDARY, Rect::new(0, 0, width, HEIGHT));

    let vss = Rect::new(0, -RAIL_HALF, width, RAIL_HALF);
    let vdd = Rect::new(0, HEIGHT - RAIL_HALF, width, HEIGHT + RAIL_HALF);
    pin_at(cell, vss, width / 2, 0, "VSS");
    pin_at(cell, vdd, width / 2, HEIGHT, "VDD");

    // ties across the whole width, with a contact centred in each site as the kit cells have, since
    // a row above or below shares them and contacts at other places would merge into bars
    for y in [0, HEIGHT] {
        cell.rect(ACTIV, Rect::new(0, y - TIE_HALF, width, y + TIE_HALF));
        for x in (0..width / SITE_WIDTH).map(|k| k * SITE_WIDTH + TIE_CONTACT) {
            cell.rect(CONT, Rect::new(x, y - CNT_A.value / 2, x + CNT_A.value, y + CNT_A.value / 2));
        }
    }

    cell.rect(PSD, Rect::new(-PSD_OVERHANG, -PSD_TIE_HALF, width + PSD_OVERHANG, PSD_TIE_HALF));
    cell.rect(PSD, Rect::new(-PSD_OVERHANG, PSD_PMOS.0, width + PSD_OVERHANG, PSD_PMOS.1));
    cell.rect(NWELL, Rect::new(-NWELL_OVERHANG, WELL.0, width + NWELL_OVERHANG, WELL.1));
}

/// Source/drain columns of `strip` named `net` run down into the VSS rail or up into the VDD rail.
fn to_rail(cell: &mut Cell, strip: &Strip, net: &str) {
    for column in columns_of(strip, net) {
        let (y0, y1) = if net == "VSS" { (0, column.y1) } else { (column.y0, HEIGHT) };
        cell.rect(METAL1, Rect::new(column.x0, y0, column.x1, y1));
    }
}

/// A tail finger's gate: poly from its bar up to a contact whose Metal1 joins the VDD rail.
fn riser(cell: &mut Cell, tail: &Strip) {
    let half = CNT_A.value / 2 + CNT_D.value;
    let cx = tail.gate_left(0) + tail.fingers[0].0 / 2;
    let top = RISER_CONTACT + CNT_A.value + CNT_D.value;
    cell.rect(GATPOLY, Rect::new(cx - half, tail.activ().y1 + GAT_D.value, cx + half, top));
    cell.rect(CONT, Rect::new(cx - CNT_A.value / 2, RISER_CONTACT, cx + CNT_A.value / 2, RISER_CONTACT + CNT_A.value));
    cell.rect(METAL1, Rect::new(cx - CNT_A.value / 2, RISER_CONTACT - M1_C1.value, cx + CNT_A.value / 2, HEIGHT));
}

/// The device strips in place.
pub struct Plan {
    pub left_tail: Strip,
    pub pair: Strip,
    pub right_tail: Strip,
    pub load: Strip,
    /// (NMOS, PMOS) of each inverter.
    pub inverters: Vec<(Strip, Strip)>,
}

pub fn plan() -> Plan {
    assert!(PAIR.fingers == 2 && LOAD.fingers == 2 && TAIL.fingers == 2, "the input stage is drawn for two fingers a device");

    let mut left_tail = Strip::new(TAIL.w, LEFT, NMOS_TOP - TAIL.w, Side::Above).chain(&["VSS", "s"], &[(TAIL.l, "VDD")]);
    left_tail.bare = true;

    // s p s o s, with each input's contact over an end column, clear of the drains that rise
    let gates = [(PAIR.l, "A_N"), (PAIR.l, "A_N"), (PAIR.l, "A"), (PAIR.l, "A")];
    let pair_x = left_tail.activ().x1 + ACT_B.value;
    let mut pair = Strip::new(PAIR.w, pair_x, NMOS_TOP - PAIR.w, Side::Above).chain(&["s", "p", "s", "o", "s"], &gates);
    pair.contact_at = vec![(0, pair.sd_x(0)), (2, pair.sd_x(4))];

    let mut right_tail = Strip::new(TAIL.w, pair.activ().x1 + ACT_B.value, NMOS_TOP - TAIL.w, Side::Above)
        .chain(&["s", "VSS"], &[(TAIL.l, "VDD")]);
    right_tail.bare = true;

    // the mirror's p column stands over the pair's, its contact on that column
    let mut load = Strip::new(LOAD.w, 0, LOAD_BOTTOM, Side::Below)
        .chain(&["VDD", "p", "VDD", "o", "VDD"], &[(LOAD.l, "p"); 4]);
    load.x = pair.sd_x(1) - (load.sd_x(1) - load.x);
    load.contact_at = vec![(0, load.sd_x(1))];

    let nets = [("o", "x1"), ("x1", "x2"), ("x2", "Y")];
    let mut x = right_tail.activ().x1 + ACT_B.value;
    let mut inverters = Vec::new();
    for ((n, p), (input, output)) in INVERTERS.iter().zip(nets) {
        let mut nmos = Strip::new(n.w, x, NMOS_TOP - n.w, Side::Above)
            .chain(&alternate("VSS", output, n.fingers + 1), &vec![(n.l, input); n.fingers]);
        nmos.contact_at = vec![(0, nmos.sd_x(0))];
        // the PMOS bar overlaps the NMOS bar, whose contact serves both
        let mut pmos = Strip::new(p.w, x, INVERTER_PMOS_BOTTOM, Side::Below)
            .chain(&alternate("VDD", output, p.fingers + 1), &vec![(p.l, input); p.fingers]);
        pmos.contact_at = vec![(0, pmos.sd_x(0))];
        pmos.bare = true;
        x = nmos.activ().x1.max(pmos.activ().x1) + ACT_B.value;
        inverters.push((nmos, pmos));
    }
    Plan { left_tail, pair, right_tail, load, inverters }
}

/// Sites the cell spans: the last Activ keeps half of Act.b from the right edge.
pub fn steps(plan: &Plan) -> i64 {
    let strips = [&plan.left_tail, &plan.pair, &plan.right_tail, &plan.load];
    let last = strips.into_iter().chain(plan.inverters.iter().flat_map(|i| [&i.0, &i.1])).map(|s| s.activ().x1).max().unwrap();
    (last + ACT_B.value / 2 + SITE_WIDTH - 1) / SITE_WIDTH
}

pub fn layout(name: &str) -> Cell {
    let plan = plan();
    let width = steps(&plan) * SITE_WIDTH;
    let mut cell = Cell::new(name);
    frame(&mut cell, width);
    let Plan { left_tail, pair, right_tail, load, inverters } = plan;

    for strip in [&left_tail, &pair, &right_tail, &load] {
        strip.draw(&mut cell);
    }
    for (nmos, pmos) in &inverters {
        nmos.draw(&mut cell);
        pmos.draw(&mut cell);
    }

    // supplies
    for strip in [&left_tail, &right_tail].into_iter().chain(inverters.iter().map(|i| &i.0)) {
        to_rail(&mut cell, strip, "VSS");
    }
    for strip in [&load].into_iter().chain(inverters.iter().map(|i| &i.1)) {
        to_rail(&mut cell, strip, "VDD");
    }
    riser(&mut cell, &left_tail);
    riser(&mut cell, &right_tail);

    // tail node under the pair
    let tails: Vec<Rect> = [&left_tail, &pair, &right_tail].iter().flat_map(|s| columns_of(s, "s")).collect();
    for column in &tails {
        cell.rect(METAL1, Rect::new(column.x0, S_BUS.0, column.x1, column.y1));
    }
    let (first, last) = (tails.first().unwrap(), tails.last().unwrap());
    cell.rect(METAL1, Rect::new(first.x0, S_BUS.0, last.x1, S_BUS.1));

    // p: the pair's drain straight up through the mirror's gate contact to its drain
    let (low, high) = (columns_of(&pair, "p")[0], columns_of(&load, "p")[0]);
    assert_eq!(low.cx(), high.cx());
    cell.rect(METAL1, Rect::new(low.x0, low.y0, low.x1, high.y1));

    // inputs
    let a_n = input_pad(pair.gate_metal_of("A_N"), -1);
    let a = input_pad(pair.gate_metal_of("A"), 1);
    pin_at(&mut cell, a_n, a_n.cx(), a_n.cy(), "A_N");
    pin_at(&mut cell, a, a.cx(), a.cy(), "A");

    // o: both drains onto a bus over the A pin, then down to the first inverter's gate
    let (low, high) = (columns_of(&pair, "o")[0], columns_of(&load, "o")[0]);
    cell.rect(METAL1, Rect::new(low.x0, low.y0, low.x1, O_BUS.1));
    cell.rect(METAL1, Rect::new(high.x0, O_BUS.0, high.x1, high.y1));
    let drop = a.x1 + M1_B.value + M1_A.value / 2;
    let gate = inverters[0].0.gate_metal_of("o");
    cell.rect(METAL1, Rect::new(low.x0.min(high.x0), O_BUS.0, drop + M1_A.value / 2, O_BUS.1));
    cell.rect(METAL1, Rect::new(drop - M1_A.value / 2, N_PAD.0, drop + M1_A.value / 2, O_BUS.1));
    cell.rect(METAL1, Rect::new(drop - M1_A.value / 2, N_PAD.0, gate.x1, N_PAD.1));

    // inverters: the drains onto a bus that runs on to the next inverter's gate contact
    for (k, (nmos, pmos)) in inverters.iter().enumerate() {
        let output = nmos.columns[1];
        let drains: Vec<Rect> = columns_of(nmos, output).into_iter().chain(columns_of(pmos, output)).collect();
        let x0 = drains.iter().map(|d| d.x0).min().unwrap();
        let x1 = drains.iter().map(|d| d.x1).max().unwrap();
        let bus = match inverters.get(k + 1) {
            Some((next, _)) => Rect::new(x0, Y_BUS.0, next.gate_metal_of(output).x1, Y_BUS.1),
            None => Rect::new(x0, Y_BUS.0, x1, Y_BUS.1),
        };
        let links: Vec<(Rect, i64)> = columns_of(nmos, output)
            .into_iter()
            .map(|d| (Rect::new(d.x0, d.y0, d.x1, bus.y1), (d.y0 + bus.y0) / 2))
            .chain(columns_of(pmos, output).into_iter().map(|d| (Rect::new(d.x0, bus.y0, d.x1, d.y1), (bus.y1 + d.y1) / 2)))
            .collect();
        if output == "Y" {
            let between = drains.windows(2).map(|w| (w[0].x1 + w[1].x0) / 2).find(|&x| drains.iter().all(|d| x < d.x0 || x > d.x1));
            let x = between.unwrap_or(bus.cx());
            pin_at(&mut cell, bus, x, bus.cy(), "Y");
            for (link, y) in links {
                pin_at(&mut cell, link, link.cx(), y, "Y");
            }
        } else {
            cell.rect(METAL1, bus);
            for (link, _) in links {
                cell.rect(METAL1, link);
            }
        }
    }

    cell
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::lef::write_lef;
    use geom::Layer;

    fn on(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes.iter().filter(|s| s.0 == layer).map(|s| s.1).collect()
    }

    fn drawn() -> Cell {
        layout("cml2cmos")
    }

    #[test]
    fn tile_is_a_whole_number_of_sites() {
        let boundary = on(&drawn(), PR_BOUNDARY)[0];
        assert_eq!(boundary, Rect::new(0, 0, 22 * SITE_WIDTH, HEIGHT));
        assert_eq!(steps(&plan()), 22);
    }

    #[test]
    fn rails_and_ties_span_the_width() {
        let cell = drawn();
        let width = steps(&plan()) * SITE_WIDTH;
        for (y, net) in [(0, "VSS"), (HEIGHT, "VDD")] {
            let rail = Rect::new(0, y - RAIL_HALF, width, y + RAIL_HALF);
            assert!(on(&cell, METAL1_PIN).contains(&rail), "{net}");
            assert!(cell.labels.iter().any(|l| l.text == net && l.layer == METAL1_TEXT && l.y == y));
            assert!(on(&cell, ACTIV).contains(&Rect::new(0, y - TIE_HALF, width, y + TIE_HALF)));
        }
    }

    #[test]
    fn inner_shapes_keep_half_their_spacing_from_the_sides() {
        let cell = drawn();
        let width = steps(&plan()) * SITE_WIDTH;
        for (layer, half) in [(ACTIV, ACT_B.value / 2), (GATPOLY, GAT_B.value / 2), (METAL1, M1_B.value / 2), (CONT, CNT_B.value / 2)] {
            for r in on(&cell, layer) {
                if r.x0 == 0 && r.x1 == width {
                    continue;
                }
                assert!(r.x0 >= half && width - r.x1 >= half, "{layer} {r:?}");
                assert!(r.y0 >= -RAIL_HALF && r.y1 <= HEIGHT + RAIL_HALF, "{layer} {r:?}");
            }
        }
    }

    #[test]
    fn shapes_sit_on_the_grid() {
        for (layer, r) in &drawn().shapes {
            for value in [r.x0, r.y0, r.x1, r.y1] {
                assert_eq!(value % GRID.value, 0, "{layer} {r:?}");
            }
        }
    }

    #[test]
    fn signal_pins_take_a_via_from_a_metal2_track() {
        let cell = drawn();
        let width = steps(&plan()) * SITE_WIDTH;
        for net in ["A", "A_N", "Y"] {
            let shapes: Vec<Rect> = cell
                .labels
                .iter()
                .filter(|l| l.text == net && l.layer == METAL1_TEXT)
                .filter_map(|l| on(&cell, METAL1_PIN).into_iter().find(|r| r.x0 <= l.x && l.x <= r.x1 && r.y0 <= l.y && l.y <= r.y1))
                .collect();
            assert!(!shapes.is_empty(), "{net} has no pin");
            let fits = |r: &Rect, (w, h): (i64, i64)| {
                (0..=width / SITE_WIDTH).map(|k| k * SITE_WIDTH).any(|x| {
                    r.x0 <= x - w / 2 && x + w / 2 <= r.x1 && r.height() >= h
                })
            };
            let landed = shapes.iter().any(|r| fits(r, LANDING) || fits(r, (LANDING.1, LANDING.0)));
            assert!(landed, "{net}: no Via1 on a Metal2 track fits {shapes:?}");
        }
    }

    #[test]
    fn input_pad_reaches_its_track_and_least_area() {
        let gate = Rect::new(3650, N_PAD.0, 3910, N_PAD.1);
        let pad = input_pad(gate, 1);
        assert!(pad.contains(&gate) && pad.area() >= M1_D.value && pad.x0 == gate.x0);
        let left = input_pad(gate, -1);
        assert!(left.x1 == gate.x1.max(track_near(gate.cx()) + LANDING.0 / 2));
        assert_eq!(track_near(3780), 3840);
        assert_eq!(track_near(3839), 3840);
        assert_eq!(track_near(3600), 3840);
        assert_eq!(track_near(3599), 3360);
    }

    #[test]
    fn middle_band_keeps_metal1_and_poly_spacings() {
        // the input pins below the o bus, the mirror's bars clear of the pair's
        assert!(O_BUS.0 - (N_PAD.0 + PIN_HEIGHT) >= M1_B.value);
        assert!(HEIGHT - TIE_HALF - (RISER_CONTACT + CNT_A.value + CNT_D.value) >= GAT_D.value);
        let p = plan();
        assert!(p.load.bar(0, 3).y0 - p.pair.bar(0, 1).y1 >= GAT_B.value);
        assert!(p.load.sd_metal(0).y0 - O_BUS.1 >= M1_B.value);
        for (nmos, pmos) in &p.inverters {
            // the inverter's two bars overlap into one poly shape
            assert!(pmos.bar(0, pmos.fingers.len() - 1).y0 <= nmos.bar(0, nmos.fingers.len() - 1).y1);
        }
    }

    #[test]
    fn devices_add_up_to_the_schematic() {
        let schematic = include_str!("../../../../cells/cml2cmos.spice");
        let drawn: Vec<(&str, Device, usize)> = vec![
            ("XM1", PAIR, 1),
            ("XM2", PAIR, 1),
            ("XM3", TAIL, 1),
            ("XM4", LOAD, 1),
            ("XM5", LOAD, 1),
            ("XM6", INVERTERS[0].0, 1),
            ("XM7", INVERTERS[0].1, 1),
            ("XM8", INVERTERS[1].0, 1),
            ("XM9", INVERTERS[1].1, 1),
            ("XM10", INVERTERS[2].0, 1),
            ("XM11", INVERTERS[2].1, 1),
        ];
        let value = |line: &str, key: &str| -> f64 {
            let word = line.split_whitespace().find(|w| w.starts_with(key)).unwrap_or_else(|| panic!("no {key} in {line}"));
            let text = word[key.len()..].trim_end_matches('u');
            text.parse::<f64>().unwrap() * if key == "m=" { 1.0 } else { 1000.0 }
        };
        for (name, device, _) in drawn {
            let line = schematic.lines().find(|l| l.split_whitespace().next() == Some(name)).unwrap_or_else(|| panic!("{name}"));
            assert_eq!(value(line, "l=").round() as i64, device.l, "{name} length");
            let total = value(line, "w=") * value(line, "m=");
            assert_eq!(total.round() as i64, device.w * device.fingers as i64, "{name} width");
        }
    }

    #[test]
    fn abstract_is_a_core_cell_on_the_site() {
        let cell = drawn();
        let library = geom::Library::new("t");
        let lef = write_lef(&cell, &library, &ports(), Some(SITE)).unwrap();
        assert!(lef.contains("  CLASS CORE ;\n  ORIGIN 0 0 ;"));
        assert!(lef.contains("  SIZE 10.56 BY 3.78 ;\n  SYMMETRY X Y ;\n  SITE CoreSite ;"));
        let vdd = &lef[lef.find("PIN VDD").unwrap()..lef.find("END VDD").unwrap()];
        assert!(vdd.contains("USE POWER ;\n    SHAPE ABUTMENT ;") && vdd.contains("RECT 0 3.56 10.56 4 ;"));
        let vss = &lef[lef.find("PIN VSS").unwrap()..lef.find("END VSS").unwrap()];
        assert!(vss.contains("USE GROUND ;\n    SHAPE ABUTMENT ;") && vss.contains("RECT 0 -0.22 10.56 0.22 ;"));
        assert!(lef.contains("PIN Y\n    DIRECTION OUTPUT ;") && lef.contains("PIN A_N\n    DIRECTION INPUT ;"));
    }
}
