use std::collections::BTreeMap;

use geom::{Cell, Transform};

use crate::cells::latch::FREE_TRACKS;
use crate::cells::pin_shape;
use crate::layers::*;
use crate::lef::boundary;
use crate::route::{choose_tracks, connect, landing_pad, Landing};
use crate::slice::*;

/// Nets between the latches, from cells/cml_dff.spice: each net with its master pin and slave pin.
const JOINS: &[(&str, &str, &str)] =
    &[("m", "Q", "D"), ("m_n", "Q_N", "D_N"), ("CLK", "CLK_N", "CLK"), ("CLK_N", "CLK", "CLK_N")];

/// Ports labelled over a latch's pin: port, copy (0 master, 1 slave) and pin.
const PORTS: &[(&str, i64, &str)] =
    &[("D", 0, "D"), ("D_N", 0, "D_N"), ("CLK", 1, "CLK"), ("CLK_N", 1, "CLK_N"), ("Q", 1, "Q"), ("Q_N", 1, "Q_N")];

/// A free track for each join whose Via2 lies wholly on both of its pins.
fn tracks(latch: &Cell, width: i64) -> BTreeMap<String, i64> {
    let choices: Vec<(&str, Vec<i64>)> = JOINS
        .iter()
        .map(|&(net, master, slave)| {
            let (a, b) = (pin_shape(latch, master), pin_shape(latch, slave).shift(width, 0));
            let fits = FREE_TRACKS.filter(|&t| landing_pad(a, t).1 == Some(true) && landing_pad(b, t).1 == Some(true));
            (net, fits.collect())
        })
        .collect();
    choose_tracks(&choices)
}

/// Master on the left, slave on the right, both as placed cml_latch tiles that bring their own ties.
pub fn layout(name: &str, latch: &Cell) -> Cell {
    let width = boundary(&latch.shapes).expect("the latch's boundary").width();
    let mut cell = frame(name, 2 * width / WIDTH_STEP);
    cell.place(&latch.name, Transform::shift(0, 0));
    cell.place(&latch.name, Transform::shift(width, 0));

    let tracks = tracks(latch, width);
    let mut landings = Vec::new();
    for &(net, master, slave) in JOINS {
        landings.push(Landing { net: net.to_string(), x: pin_shape(latch, master).cx() });
        landings.push(Landing { net: net.to_string(), x: width + pin_shape(latch, slave).cx() });
    }
    connect(&mut cell, &[], &landings, &tracks, &[]);

    for &(port, copy, latch_pin) in PORTS {
        let shape = pin_shape(latch, latch_pin).shift(copy * width, 0);
        cell.rect(METAL2, shape);
        pin(&mut cell, METAL2, shape, port);
    }
    cell
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::latch;
    use crate::rules::VN_A;
    use geom::Rect;

    #[test]
    fn each_join_lands_on_both_pins_on_its_own_free_track() {
        let latch = latch::layout("cml_latch");
        let width = latch::STEPS * WIDTH_STEP;
        let cell = layout("cml_dff", &latch);
        let chosen = tracks(&latch, width);
        let mut used: Vec<i64> = chosen.values().copied().collect();
        used.sort();
        used.dedup();
        assert_eq!(used.len(), JOINS.len());
        for &(net, master, slave) in JOINS {
            let track = chosen[net];
            assert!(FREE_TRACKS.contains(&track), "{net} on track {track}");
            for x in [pin_shape(&latch, master).cx(), width + pin_shape(&latch, slave).cx()] {
                let cut = Rect::centred(x, m3_y(track), VN_A.value, VN_A.value);
                assert!(cell.shapes.contains(&(VIA2, cut)), "{net} has no Via2 at {x}");
            }
        }
    }

    #[test]
    fn ports_lie_on_the_pins_they_name() {
        let latch = latch::layout("cml_latch");
        let width = latch::STEPS * WIDTH_STEP;
        let cell = layout("cml_dff", &latch);
        for &(port, copy, latch_pin) in PORTS {
            assert_eq!(pin_shape(&cell, port), pin_shape(&latch, latch_pin).shift(copy * width, 0), "{port}");
        }
        let shifts: Vec<i64> = cell.instances.iter().map(|i| i.transform.dx).collect();
        assert_eq!(shifts, [0, width]);
        assert_eq!(boundary(&cell.shapes).unwrap().width(), 2 * width);
    }
}
