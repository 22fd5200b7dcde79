use std::collections::BTreeMap;

use geom::{Cell, Rect, Transform};

use crate::cells::latch::FREE_TRACKS;
use crate::cells::pin_shape;
use crate::layers::*;
use crate::lef::boundary;
use crate::route::{choose_tracks, connect, landing_pad, Landing};
use crate::slice::*;

/// Tiles from left to right: the clock buffer, the master and the slave.
const CLOCK: usize = 0;
const MASTER: usize = 1;
const SLAVE: usize = 2;

/// Nets between the tiles, from cells/cml_dff.spice: each net with the tile and pin it lands on.
const JOINS: &[(&str, &[(usize, &str)])] = &[
    ("m", &[(MASTER, "Q"), (SLAVE, "D")]),
    ("m_n", &[(MASTER, "Q_N"), (SLAVE, "D_N")]),
    ("clock", &[(CLOCK, "Y"), (MASTER, "CLK_N"), (SLAVE, "CLK")]),
    ("clock_n", &[(CLOCK, "Y_N"), (MASTER, "CLK"), (SLAVE, "CLK_N")]),
];

/// Ports labelled over a tile's pin: port, tile and pin.
const PORTS: &[(&str, usize, &str)] = &[
    ("D", MASTER, "D"),
    ("D_N", MASTER, "D_N"),
    ("CLK", CLOCK, "A"),
    ("CLK_N", CLOCK, "A_N"),
    ("Q", SLAVE, "Q"),
    ("Q_N", SLAVE, "Q_N"),
];

/// The three tiles with their left edges.
struct Row<'a> {
    tiles: [(&'a Cell, i64); 3],
}

impl Row<'_> {
    fn pin(&self, tile: usize, name: &str) -> Rect {
        let (cell, x) = self.tiles[tile];
        pin_shape(cell, name).shift(x, 0)
    }

    fn width(&self) -> i64 {
        let (cell, x) = self.tiles[SLAVE];
        x + boundary(&cell.shapes).expect("the latch's boundary").width()
    }
}

fn row<'a>(clock: &'a Cell, latch: &'a Cell) -> Row<'a> {
    let clock_width = boundary(&clock.shapes).expect("the clock buffer's boundary").width();
    let latch_width = boundary(&latch.shapes).expect("the latch's boundary").width();
    Row { tiles: [(clock, 0), (latch, clock_width), (latch, clock_width + latch_width)] }
}

/// A free track for each join whose Via2 lies wholly on every pin it lands on.
fn tracks(row: &Row) -> BTreeMap<String, i64> {
    let choices: Vec<(&str, Vec<i64>)> = JOINS
        .iter()
        .map(|&(net, pins)| {
            let fits = FREE_TRACKS
                .filter(|&t| pins.iter().all(|&(tile, pin)| landing_pad(row.pin(tile, pin), t).1 == Some(true)));
            (net, fits.collect())
        })
        .collect();
    choose_tracks(&choices)
}

/// The clock buffer, then master and slave, each a placed tile that brings its own ties.
pub fn layout(name: &str, clock: &Cell, latch: &Cell) -> Cell {
    let row = row(clock, latch);
    let mut cell = frame(name, row.width() / WIDTH_STEP);
    for (tile, x) in row.tiles {
        cell.place(&tile.name, Transform::shift(x, 0));
    }

    let tracks = tracks(&row);
    let mut landings = Vec::new();
    for &(net, pins) in JOINS {
        for &(tile, pin) in pins {
            landings.push(Landing { net: net.to_string(), x: row.pin(tile, pin).cx() });
        }
    }
    connect(&mut cell, &[], &landings, &tracks, &[]);

    for &(port, tile, tile_pin) in PORTS {
        let shape = row.pin(tile, tile_pin);
        cell.rect(METAL2, shape);
        pin(&mut cell, METAL2, shape, port);
    }
    cell
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{buf, latch};
    use crate::rules::VN_A;

    fn tiles() -> (Cell, Cell) {
        (buf::layout("cml_clkbuf", &buf::CLOCK), latch::layout("cml_latch"))
    }

    #[test]
    fn each_join_lands_on_every_pin_on_its_own_free_track() {
        let (clock, latch) = tiles();
        let row = row(&clock, &latch);
        let cell = layout("cml_dff", &clock, &latch);
        let chosen = tracks(&row);
        let mut used: Vec<i64> = chosen.values().copied().collect();
        used.sort();
        used.dedup();
        assert_eq!(used.len(), JOINS.len());
        for &(net, pins) in JOINS {
            let track = chosen[net];
            assert!(FREE_TRACKS.contains(&track), "{net} on track {track}");
            for &(tile, pin) in pins {
                let x = row.pin(tile, pin).cx();
                let cut = Rect::centred(x, m3_y(track), VN_A.value, VN_A.value);
                assert!(cell.shapes.contains(&(VIA2, cut)), "{net} has no Via2 at {x}");
            }
        }
    }

    #[test]
    fn ports_lie_on_the_pins_they_name() {
        let (clock, latch) = tiles();
        let row = row(&clock, &latch);
        let cell = layout("cml_dff", &clock, &latch);
        for &(port, tile, tile_pin) in PORTS {
            assert_eq!(pin_shape(&cell, port), row.pin(tile, tile_pin), "{port}");
        }
        let shifts: Vec<i64> = cell.instances.iter().map(|i| i.transform.dx).collect();
        let clock_width = buf::STEPS * WIDTH_STEP;
        let latch_width = latch::STEPS * WIDTH_STEP;
        assert_eq!(shifts, [0, clock_width, clock_width + latch_width]);
        assert_eq!(boundary(&cell.shapes).unwrap().width(), clock_width + 2 * latch_width);
    }
}
