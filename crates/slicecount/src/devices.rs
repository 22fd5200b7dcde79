//! Device generators: fingered sg13_lv_nmos and sg13_lv_pmos, ptap1, ntap1, rppd, contacts and vias.

use geom::{Cell, Layer, Rect};

use crate::layers::*;
use crate::rules::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Above,
    Below,
}

/// Source/drain length at the ends of the strip, and between two gates.
pub const END_SD: i64 = CNT_C.value + CNT_A.value + CNT_F.value;
pub const INNER_SD: i64 = 2 * CNT_F.value + CNT_A.value;
/// Height of the gate contact bar's Metal1 above or below Activ.
pub const BAR_CONT_GAP: i64 = 180;
pub const BAR_HEIGHT: i64 = BAR_CONT_GAP + CNT_A.value + CNT_D.value - GAT_D.value;

/// One Activ strip of gate fingers. Each run of neighbouring fingers with the same gate net
/// is joined by a poly bar on the `gate` side; `columns` names the net of each source/drain.
#[derive(Clone, Debug)]
pub struct Strip {
    pub width: i64,
    pub x: i64,
    pub y: i64,
    pub gate: Side,
    pub fingers: Vec<(i64, &'static str)>,
    pub columns: Vec<&'static str>,
    /// Give every finger a bar of its own, which leaves room for Metal1 between them.
    pub split: bool,
    /// Bars lengthened to one side, keyed by the run's first finger: negative pulls left.
    pub pulls: Vec<(usize, i64)>,
    /// Width, centred on each bar, that its contacts and Metal1 keep to when set.
    pub bar_span: Option<i64>,
    /// From the Activ to the bar's contacts: `BAR_CONT_GAP`, or down to Cnt.e where a strip
    /// above or below leaves no more room.
    pub bar_gap: i64,
    /// One contact centred at x on a run's bar, keyed by the run's first finger; the bar reaches
    /// past its fingers to hold it.
    pub contact_at: Vec<(usize, i64)>,
    /// Bars without contacts or Metal1, for gates joined by poly alone.
    pub bare: bool,
}

/// Positions of contacts of pitch Cnt.a + Cnt.b centred in a span, given the enclosure at both ends.
pub fn contact_row(start: i64, end: i64, enclosure: i64) -> Vec<i64> {
    let pitch = CNT_A.value + CNT_B.value;
    let room = end - start - 2 * enclosure;
    assert!(room >= CNT_A.value, "no room for a contact between {start} and {end}");
    let count = (room - CNT_A.value) / pitch + 1;
    let used = CNT_A.value + (count - 1) * pitch;
    let first = snap(start + enclosure + (room - used) / 2);
    (0..count).map(|i| first + i * pitch).collect()
}

pub fn snap(value: i64) -> i64 {
    value.div_euclid(GRID.value) * GRID.value
}

impl Strip {
    pub fn new(width: i64, x: i64, y: i64, gate: Side) -> Self {
        Strip {
            width,
            x,
            y,
            gate,
            fingers: Vec::new(),
            columns: Vec::new(),
            split: false,
            pulls: Vec::new(),
            bar_span: None,
            bar_gap: BAR_CONT_GAP,
            contact_at: Vec::new(),
            bare: false,
        }
    }

    /// Source/drain nets and gates in order: net, gate, net, gate, ..., net.
    pub fn chain(mut self, columns: &[&'static str], gates: &[(i64, &'static str)]) -> Self {
        assert_eq!(columns.len(), gates.len() + 1);
        self.columns = columns.to_vec();
        self.fingers = gates.to_vec();
        self
    }

    pub fn activ(&self) -> Rect {
        let gates: i64 = self.fingers.iter().map(|f| f.0).sum();
        let n = self.fingers.len() as i64;
        Rect::new(self.x, self.y, self.x + 2 * END_SD + gates + (n - 1) * INNER_SD, self.y + self.width)
    }

    pub fn gate_left(&self, finger: usize) -> i64 {
        let before: i64 = self.fingers[..finger].iter().map(|f| f.0).sum();
        self.x + END_SD + before + finger as i64 * INNER_SD
    }

    /// Centre x of source/drain column `i`.
    pub fn sd_x(&self, i: usize) -> i64 {
        assert!(i < self.columns.len());
        if i == 0 {
            self.x + CNT_C.value + CNT_A.value / 2
        } else {
            self.gate_left(i - 1) + self.fingers[i - 1].0 + CNT_F.value + CNT_A.value / 2
        }
    }

    /// Contact rows of every source/drain column. A bar nearer the Activ than `BAR_CONT_GAP` pushes
    /// them in from both ends, so that the columns' Metal1 keeps M1.b from the bar's.
    fn sd_rows(&self) -> Vec<i64> {
        let enclosure = CNT_C.value.max(M1_B.value + M1_C1.value - self.bar_gap);
        contact_row(self.y, self.y + self.width, enclosure)
    }

    /// Metal1 over the contacts of source/drain column `i`.
    pub fn sd_metal(&self, i: usize) -> Rect {
        let rows = self.sd_rows();
        let x = self.sd_x(i);
        Rect::new(
            x - CNT_A.value / 2,
            rows[0] - M1_C1.value,
            x + CNT_A.value / 2,
            rows[rows.len() - 1] + CNT_A.value + M1_C1.value,
        )
    }

    /// Runs of neighbouring fingers on one gate net: (first, last, net).
    pub fn runs(&self) -> Vec<(usize, usize, &'static str)> {
        let mut runs: Vec<(usize, usize, &'static str)> = Vec::new();
        for (i, &(_, net)) in self.fingers.iter().enumerate() {
            match runs.last_mut() {
                Some(run) if !self.split && run.2 == net && run.1 + 1 == i => run.1 = i,
                _ => runs.push((i, i, net)),
            }
        }
        runs
    }

    /// The poly bar of a run of fingers.
    pub fn bar(&self, first: usize, last: usize) -> Rect {
        let left = self.gate_left(first);
        let right = self.gate_left(last) + self.fingers[last].0;
        let least = CNT_A.value + 2 * CNT_D.value;
        let (left, right) = if right - left < least {
            let start = snap((left + right) / 2 - least / 2);
            (start, start + least)
        } else {
            (left, right)
        };
        let pull = self.pulls.iter().find(|p| p.0 == first).map_or(0, |p| p.1);
        let (left, right) = if pull < 0 { (left + pull, right) } else { (left, right + pull) };
        let (left, right) = match self.contact_at.iter().find(|c| c.0 == first) {
            Some(&(_, x)) => (left.min(x - least / 2), right.max(x + least / 2)),
            None => (left, right),
        };
        let activ = self.activ();
        let height = self.bar_height();
        match self.gate {
            Side::Above => Rect::new(left, activ.y1 + GAT_D.value, right, activ.y1 + GAT_D.value + height),
            Side::Below => Rect::new(left, activ.y0 - GAT_D.value - height, right, activ.y0 - GAT_D.value),
        }
    }

    /// Height of the poly bars above or below the Activ's Gat.d space.
    pub fn bar_height(&self) -> i64 {
        BAR_HEIGHT - BAR_CONT_GAP + self.bar_gap
    }

    /// Contact positions along a bar.
    fn bar_contacts(&self, first: usize, bar: Rect) -> Vec<i64> {
        if let Some(&(_, x)) = self.contact_at.iter().find(|c| c.0 == first) {
            return vec![x - CNT_A.value / 2];
        }
        match self.bar_span {
            Some(span) if span < bar.width() => {
                let x0 = snap(bar.cx() - span / 2);
                contact_row(x0, x0 + span, CNT_D.value)
            }
            _ => contact_row(bar.x0, bar.x1, CNT_D.value),
        }
    }

    /// Metal1 over a bar's contacts.
    pub fn gate_metal(&self, first: usize, last: usize) -> Rect {
        let bar = self.bar(first, last);
        let xs = self.bar_contacts(first, bar);
        let (y0, y1) = self.bar_contact_y();
        Rect::new(xs[0] - M1_C1.value, y0, xs[xs.len() - 1] + CNT_A.value + M1_C1.value, y1)
    }

    /// Metal1 of the first gate run on `net`.
    pub fn gate_metal_of(&self, net: &str) -> Rect {
        let (first, last, _) = self.runs().into_iter().find(|r| r.2 == net).unwrap_or_else(|| panic!("no gate {net}"));
        self.gate_metal(first, last)
    }

    fn bar_contact_y(&self) -> (i64, i64) {
        let activ = self.activ();
        match self.gate {
            Side::Above => (activ.y1 + self.bar_gap, activ.y1 + self.bar_gap + CNT_A.value),
            Side::Below => (activ.y0 - self.bar_gap - CNT_A.value, activ.y0 - self.bar_gap),
        }
    }

    pub fn draw(&self, cell: &mut Cell) {
        let activ = self.activ();
        cell.rect(ACTIV, activ);

        let (cy0, _) = self.bar_contact_y();
        for (first, last, _) in self.runs() {
            let bar = self.bar(first, last);
            cell.rect(GATPOLY, bar);
            if self.bare {
                continue;
            }
            for x in self.bar_contacts(first, bar) {
                cell.rect(CONT, Rect::new(x, cy0, x + CNT_A.value, cy0 + CNT_A.value));
            }
            cell.rect(METAL1, self.gate_metal(first, last));
        }
        for (finger, &(length, _)) in self.fingers.iter().enumerate() {
            let left = self.gate_left(finger);
            let (y0, y1) = match self.gate {
                Side::Above => (activ.y0 - GAT_C.value, activ.y1 + GAT_D.value),
                Side::Below => (activ.y0 - GAT_D.value, activ.y1 + GAT_C.value),
            };
            cell.rect(GATPOLY, Rect::new(left, y0, left + length, y1));
        }

        let rows = self.sd_rows();
        for i in 0..self.columns.len() {
            let x = self.sd_x(i) - CNT_A.value / 2;
            for &y in &rows {
                cell.rect(CONT, Rect::new(x, y, x + CNT_A.value, y + CNT_A.value));
            }
            cell.rect(METAL1, self.sd_metal(i));
        }
    }
}

/// A substrate or well tie: Activ with one row of contacts along x, under a rail's Metal1.
pub fn tie(cell: &mut Cell, activ: Rect) {
    cell.rect(ACTIV, activ);
    let y = activ.cy() - CNT_A.value / 2;
    for x in contact_row(activ.x0, activ.x1, CNT_C.value) {
        cell.rect(CONT, Rect::new(x, y, x + CNT_A.value, y + CNT_A.value));
    }
}

/// Via between `lower` and `upper` metal, centred at (cx, cy), with pads on both.
/// `horizontal` says which way the endcap enclosure goes on each metal: (lower, upper).
pub fn via(cell: &mut Cell, cut: Layer, cx: i64, cy: i64, horizontal: (bool, bool)) -> (Rect, Rect) {
    let (lower, upper, size, side_low, end_low, side_up, end_up) = match cut.number {
        19 => (METAL1, METAL2, V1_A.value, V1_C.value, V1_C1.value, VN_C.value, MN_C1.value),
        29 => (METAL2, METAL3, VN_A.value, VN_C.value, VN_C1.value, VN_C.value, MN_C1.value),
        49 => (METAL3, METAL4, VN_A.value, VN_C.value, VN_C1.value, VN_C.value, MN_C1.value),
        _ => panic!("not a via layer: {cut}"),
    };
    let cut_rect = Rect::centred(cx, cy, size, size);
    cell.rect(cut, cut_rect);
    let pad = |side: i64, end: i64, along_x: bool, least: i64| {
        let (dx, dy) = if along_x { (end, side) } else { (side, end) };
        let mut r = cut_rect.grow_xy(dx, dy);
        if r.width() < least {
            r = r.grow_xy((least - r.width() + 1) / 2, 0);
        }
        if r.height() < least {
            r = r.grow_xy(0, (least - r.height() + 1) / 2);
        }
        r
    };
    let least_low = if lower == METAL1 { M1_A.value } else { MN_A.value };
    let low = pad(side_low, end_low, horizontal.0, least_low);
    let up = pad(side_up, end_up, horizontal.1, MN_A.value);
    cell.rect(lower, low);
    cell.rect(upper, up);
    (low, up)
}

/// The metals below and above a via layer.
pub fn metals_of(cut: Layer) -> (Layer, Layer) {
    match cut.number {
        19 => (METAL1, METAL2),
        29 => (METAL2, METAL3),
        49 => (METAL3, METAL4),
        _ => panic!("not a via layer: {cut}"),
    }
}

/// A via whose pads stand alone on both metals, each lengthened to its metal's least area.
pub fn lone_via(cell: &mut Cell, cut: Layer, cx: i64, cy: i64, horizontal: (bool, bool)) -> (Rect, Rect) {
    let (low, up) = via(cell, cut, cx, cy, horizontal);
    let (lower, upper) = metals_of(cut);
    let area_low = if lower == METAL1 { M1_D.value } else { MN_D.value };
    let low = fill_area(low, area_low, horizontal.0);
    let up = fill_area(up, MN_D.value, horizontal.1);
    cell.rect(lower, low);
    cell.rect(upper, up);
    (low, up)
}

/// Lengthens a pad along its endcap direction until it meets the metal's least area, so a
/// pad that no wire joins is still legal.
fn fill_area(pad: Rect, area: i64, along_x: bool) -> Rect {
    if pad.area() >= area {
        return pad;
    }
    if along_x {
        let length = snap((area + pad.height() - 1) / pad.height() + 2 * GRID.value);
        pad.grow_xy(snap((length - pad.width()) / 2 + GRID.value), 0)
    } else {
        let length = snap((area + pad.width() - 1) / pad.width() + 2 * GRID.value);
        pad.grow_xy(0, snap((length - pad.height()) / 2 + GRID.value))
    }
}

/// An rppd resistor whose body runs along x from `x0` for `length`, `width` high from `y0`.
/// The contact heads sit outside the body at both ends; returns their Metal1, left first.
pub fn rppd(cell: &mut Cell, x0: i64, y0: i64, width: i64, length: i64) -> (Rect, Rect) {
    assert!(width >= RPPD_A.value, "rppd narrower than Rppd.a");
    assert!(length >= RPPD_E.value, "rppd shorter than Rppd.e");
    let head = RPPD_C.value + CNT_A.value + CNT_D.value;
    let body = Rect::new(x0, y0, x0 + length, y0 + width);
    let poly = body.grow_xy(head, 0);
    cell.rect(GATPOLY, poly);
    cell.rect(POLYRES, body);
    cell.rect(SALBLOCK, body.grow_xy(0, SAL_C.value));
    cell.rect(PSD, poly.grow(RPPD_B.value));
    cell.rect(EXTBLOCK, Rect::new(poly.x0 - RPPD_D.value, y0 - SAL_C.value.max(RPPD_D.value), poly.x1 + RPPD_D.value, y0 + width + SAL_C.value.max(RPPD_D.value)));

    let ys = contact_row(y0, y0 + width, CNT_D.value);
    let mut heads = Vec::new();
    for cx0 in [x0 - RPPD_C.value - CNT_A.value, x0 + length + RPPD_C.value] {
        for &y in &ys {
            cell.rect(CONT, Rect::new(cx0, y, cx0 + CNT_A.value, y + CNT_A.value));
        }
        let metal = Rect::new(cx0 - CNT_D.value, y0, cx0 + CNT_A.value + CNT_D.value, y0 + width);
        cell.rect(METAL1, metal);
        heads.push(metal);
    }
    (heads[0], heads[1])
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pair() -> Strip {
        Strip::new(1000, 0, 750, Side::Above)
            .chain(&["VSS", "S", "S", "VSS"], &[(300, "VRFN"), (130, "A"), (300, "VRFN")])
    }

    #[test]
    fn strip_length_counts_fingers_and_sd() {
        assert_eq!(pair().activ().width(), 2 * 340 + 730 + 2 * 380);
    }

    #[test]
    fn contacts_keep_their_spacing_to_the_gate() {
        let m = pair();
        for i in 0..3 {
            let gate = m.gate_left(i);
            assert!(gate - (m.sd_x(i) + CNT_A.value / 2) >= CNT_F.value);
            assert!(m.sd_x(i + 1) - CNT_A.value / 2 - (gate + m.fingers[i].0) >= CNT_F.value);
        }
        assert_eq!(m.activ().x1 - (m.sd_x(3) + CNT_A.value / 2), CNT_C.value);
    }

    #[test]
    fn contact_rows_fit_and_centre() {
        assert_eq!(contact_row(0, 1000, 70), vec![80, 420, 760]);
        assert_eq!(contact_row(0, 300, 70), vec![70]);
        assert_eq!(contact_row(0, 979, 70).len(), 2);
    }

    #[test]
    #[should_panic]
    fn too_narrow_for_a_contact() {
        contact_row(0, 290, 70);
    }

    #[test]
    fn runs_group_neighbouring_gates() {
        let m = Strip::new(1000, 0, 0, Side::Above)
            .chain(&["a", "b", "c", "d", "e"], &[(130, "A"), (130, "A"), (130, "B"), (130, "A")]);
        assert_eq!(m.runs(), vec![(0, 1, "A"), (2, 2, "B"), (3, 3, "A")]);
    }

    #[test]
    fn lone_via_pads_meet_the_least_area() {
        let mut cell = Cell::new("t");
        let (low, up) = lone_via(&mut cell, VIA1, 0, 0, (true, false));
        assert!(low.area() >= M1_D.value && up.area() >= MN_D.value);
        assert!(low.width() > low.height() && up.height() > up.width());
        assert_eq!(low.cx(), 0);
    }

    #[test]
    fn split_bars_stand_alone() {
        let m = Strip { split: true, ..pair() };
        assert_eq!(m.runs(), vec![(0, 0, "VRFN"), (1, 1, "A"), (2, 2, "VRFN")]);
        let mut both = Strip::new(1000, 0, 0, Side::Above).chain(&["a", "b", "c"], &[(500, "G"), (500, "G")]);
        assert_eq!(both.runs().len(), 1);
        both.split = true;
        assert_eq!(both.runs().len(), 2);
    }

    #[test]
    fn pulled_bar_moves_its_contact_away() {
        let plain = Strip { split: true, ..pair() };
        let pulled = Strip { pulls: vec![(0, -100)], ..plain.clone() };
        assert_eq!(pulled.bar(0, 0).x0, plain.bar(0, 0).x0 - 100);
        assert_eq!(pulled.gate_metal(0, 0).cx(), plain.gate_metal(0, 0).cx() - 50);
        assert_eq!(pulled.bar(2, 2), plain.bar(2, 2));
    }

    #[test]
    fn bar_span_keeps_contacts_to_the_middle() {
        let wide = Strip::new(2000, 0, 0, Side::Above).chain(&["a", "b"], &[(1000, "G")]);
        let narrow = Strip { bar_span: Some(600), ..wide.clone() };
        assert_eq!(wide.gate_metal(0, 0).width(), 3 * CNT_A.value + 2 * CNT_B.value + 2 * M1_C1.value);
        let metal = narrow.gate_metal(0, 0);
        assert_eq!(metal.width(), CNT_A.value + 2 * M1_C1.value);
        assert_eq!(metal.cx(), wide.bar(0, 0).cx());
    }

    #[test]
    fn single_finger_bars_keep_their_spacing() {
        let m = Strip::new(1000, 0, 0, Side::Above).chain(&["a", "b", "c"], &[(130, "A"), (130, "B")]);
        let gap = m.bar(1, 1).x0 - m.bar(0, 0).x1;
        assert!(gap >= GAT_B.value, "gap {gap}");
    }

    #[test]
    fn bar_clears_activ_and_holds_its_contact() {
        for side in [Side::Above, Side::Below] {
            let m = Strip { gate: side, ..pair() };
            let bar = m.bar(1, 1);
            let activ = m.activ();
            let gap = if side == Side::Above { bar.y0 - activ.y1 } else { activ.y0 - bar.y1 };
            assert_eq!(gap, GAT_D.value);
            let metal = m.gate_metal(1, 1);
            let cont_gap = if side == Side::Above { metal.y0 - activ.y1 } else { activ.y0 - metal.y1 };
            assert!(cont_gap >= CNT_E.value);
            let contact = Rect::new(metal.x0 + M1_C1.value, metal.y0, metal.x0 + M1_C1.value + CNT_A.value, metal.y1);
            assert!(bar.contains(&contact.grow(CNT_D.value)));
        }
    }

    #[test]
    fn sd_metal_clears_gate_metal() {
        let m = pair();
        let gap = m.gate_metal(0, 0).y0 - m.sd_metal(0).y1;
        assert!(gap >= M1_B.value, "gap {gap}");
    }

    #[test]
    fn a_close_bar_is_lower_and_costs_full_columns_a_contact() {
        let tall = Strip::new(2000, 0, 750, Side::Above).chain(&["a", "b"], &[(1000, "G")]);
        let close = Strip { bar_gap: CNT_E.value, ..tall.clone() };
        assert_eq!(tall.bar(0, 0).y1 - close.bar(0, 0).y1, BAR_CONT_GAP - CNT_E.value);
        assert_eq!(close.gate_metal(0, 0).y0 - close.activ().y1, CNT_E.value);
        let gap = close.gate_metal(0, 0).y0 - close.sd_metal(0).y1;
        assert!(gap >= M1_B.value, "gap {gap}");
        let contacts = |s: &Strip| {
            let mut cell = Cell::new("t");
            s.draw(&mut cell);
            cell.shapes.iter().filter(|c| c.0 == CONT).count()
        };
        assert_eq!(contacts(&tall) - contacts(&close), 2);
        // a 1.2 um column has room to spare and keeps its three contacts
        let short = Strip::new(1200, 0, 750, Side::Above).chain(&["a", "b"], &[(130, "G")]);
        assert_eq!(contacts(&short), contacts(&Strip { bar_gap: CNT_E.value, ..short.clone() }));
    }

    #[test]
    fn a_placed_contact_stretches_its_bar_alone() {
        let plain = pair();
        let placed = Strip { contact_at: vec![(1, plain.sd_x(0))], split: true, ..pair() };
        let bar = placed.bar(1, 1);
        assert!(bar.x0 <= plain.sd_x(0) - CNT_A.value / 2 - CNT_D.value);
        assert_eq!(placed.gate_metal(1, 1).cx(), plain.sd_x(0));
        assert_eq!(placed.gate_metal(1, 1).width(), CNT_A.value + 2 * M1_C1.value);
        let split = Strip { split: true, ..pair() };
        assert_eq!(placed.bar(2, 2), split.bar(2, 2));
        assert_eq!(placed.bar(1, 1).x1, split.bar(1, 1).x1);
    }

    #[test]
    fn bare_bars_draw_no_contact_or_metal() {
        let count = |s: &Strip, layer| {
            let mut cell = Cell::new("t");
            s.draw(&mut cell);
            cell.shapes.iter().filter(|c| c.0 == layer).count()
        };
        let bare = Strip { bare: true, ..pair() };
        assert_eq!(count(&pair(), CONT) - count(&bare, CONT), 3);
        assert_eq!(count(&pair(), METAL1) - count(&bare, METAL1), 3);
        assert_eq!(count(&pair(), GATPOLY), count(&bare, GATPOLY));
    }

    #[test]
    fn generator_draws_every_layer() {
        let mut cell = Cell::new("t");
        pair().draw(&mut cell);
        let layers: std::collections::BTreeSet<_> = cell.shapes.iter().map(|s| s.0).collect();
        assert!(layers.contains(&ACTIV) && layers.contains(&GATPOLY) && layers.contains(&CONT) && layers.contains(&METAL1));
        let contacts = cell.shapes.iter().filter(|s| s.0 == CONT).count();
        assert_eq!(contacts, 4 * 3 + 3);
    }
}
