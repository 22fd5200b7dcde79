//! Rail current check: the tail currents on every Metal1 rail segment between supply straps.

use crate::rules::{IMAX_M1_UA, JMAX_M1_UA_PER_UM};

/// One tile's constant current, drawn from the rail at its centre.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Load {
    pub x_nm: i64,
    pub current_ua: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Rail {
    pub name: String,
    pub width_nm: i64,
    /// Metal4 straps that feed the rail.
    pub straps_nm: Vec<i64>,
    /// Loads of both rows where the rail is shared.
    pub loads: Vec<Load>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Segment {
    pub from_nm: Option<i64>,
    pub to_nm: Option<i64>,
    pub current_ua: f64,
    pub limit_ua: f64,
}

impl Segment {
    pub fn passes(&self) -> bool {
        self.current_ua <= self.limit_ua
    }
}

/// Current a Metal1 line of this width may carry, by the SG13G2 Process Specification, section 2.15.
pub fn metal1_limit_ua(width_nm: i64) -> f64 {
    if width_nm > 360 {
        JMAX_M1_UA_PER_UM.value as f64 * width_nm as f64 / 1000.0
    } else {
        IMAX_M1_UA.value as f64
    }
}

/// Every segment of the rail with the sum of the loads it can carry. A load between two straps is
/// counted whole in that segment, which bounds the split between the two straps from above.
pub fn segments(rail: &Rail) -> Result<Vec<Segment>, String> {
    if rail.straps_nm.is_empty() {
        return Err(format!("rail {} has no supply strap", rail.name));
    }
    if rail.width_nm <= 0 {
        return Err(format!("rail {} has width {}", rail.name, rail.width_nm));
    }
    if let Some(load) = rail.loads.iter().find(|l| !(l.current_ua.is_finite() && l.current_ua >= 0.0)) {
        return Err(format!("rail {} has a load of {} uA", rail.name, load.current_ua));
    }
    let mut straps = rail.straps_nm.clone();
    straps.sort();
    straps.dedup();

    let limit = metal1_limit_ua(rail.width_nm);
    let mut bounds: Vec<(Option<i64>, Option<i64>)> = vec![(None, Some(straps[0]))];
    bounds.extend(straps.windows(2).map(|w| (Some(w[0]), Some(w[1]))));
    bounds.push((Some(straps[straps.len() - 1]), None));

    Ok(bounds
        .into_iter()
        .map(|(from, to)| {
            let inside = |x: i64| from.map_or(true, |f| x > f) && to.map_or(true, |t| x < t);
            let current_ua = rail.loads.iter().filter(|l| inside(l.x_nm)).map(|l| l.current_ua).sum::<f64>() + 0.0;
            Segment { from_nm: from, to_nm: to, current_ua, limit_ua: limit }
        })
        .collect())
}

/// The worst segment, or an error naming the first one past its limit.
pub fn check(rail: &Rail) -> Result<Segment, String> {
    let all = segments(rail)?;
    if let Some(bad) = all.iter().find(|s| !s.passes()) {
        let at = |x: Option<i64>| x.map_or("its end".to_string(), |x| format!("{:.3} um", x as f64 / 1000.0));
        return Err(format!(
            "rail {} carries {:.1} uA between {} and {}, limit {:.1} uA",
            rail.name,
            bad.current_ua,
            at(bad.from_nm),
            at(bad.to_nm),
            bad.limit_ua
        ));
    }
    let worst = all.into_iter().fold(None::<Segment>, |worst, s| match worst {
        Some(w) if w.current_ua / w.limit_ua >= s.current_ua / s.limit_ua => Some(w),
        _ => Some(s),
    });
    Ok(worst.expect("a rail with a strap has segments"))
}

/// Reads a rail description, one item a line: `rail NAME WIDTH_NM`, `strap X_NM`, `load X_NM UA`.
/// Blank lines and lines starting with # are passed over; anything else is an error.
pub fn parse(text: &str) -> Result<Rail, String> {
    let mut rail: Option<Rail> = None;
    let mut straps = Vec::new();
    let mut loads = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let bad = || format!("line {}: cannot read '{}'", number + 1, line.trim());
        let int = |word: &str| word.parse::<i64>().map_err(|_| bad());
        match words.as_slice() {
            [] => {}
            [first, ..] if first.starts_with('#') => {}
            ["rail", name, width] if rail.is_none() => {
                rail = Some(Rail { name: name.to_string(), width_nm: int(width)?, straps_nm: vec![], loads: vec![] })
            }
            ["strap", x] => straps.push(int(x)?),
            ["load", x, current] => {
                let current_ua = current.parse::<f64>().map_err(|_| bad())?;
                loads.push(Load { x_nm: int(x)?, current_ua });
            }
            _ => return Err(bad()),
        }
    }
    let mut rail = rail.ok_or("no 'rail NAME WIDTH_NM' line")?;
    rail.straps_nm = straps;
    rail.loads = loads;
    Ok(rail)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn description_is_read() {
        let r = parse("# shared VSS\nrail VSS 1000\nstrap 0\nload 500 500\n\nload 1500 500.1\n").unwrap();
        assert_eq!(r.width_nm, 1000);
        assert_eq!(r.straps_nm, vec![0]);
        assert_eq!(r.loads.len(), 2);
        assert!(check(&r).is_err());
    }

    #[test]
    fn garbled_descriptions_fail() {
        assert!(parse("strap 0\n").is_err());
        assert!(parse("rail VSS wide\n").is_err());
        assert!(parse("rail VSS 1000\nload 10\n").is_err());
        assert!(parse("rail VSS 1000\nload 10 lots\n").is_err());
        assert!(parse("rail VSS 1000\nrail VDD 1000\n").is_err());
        assert!(parse("rail VSS 1000\nfeed 0\n").is_err());
    }

    fn rail(width_nm: i64, straps: &[i64], loads: &[(i64, f64)]) -> Rail {
        Rail {
            name: "VSS".into(),
            width_nm,
            straps_nm: straps.to_vec(),
            loads: loads.iter().map(|&(x_nm, current_ua)| Load { x_nm, current_ua }).collect(),
        }
    }

    #[test]
    fn limit_follows_width() {
        assert_eq!(metal1_limit_ua(1000), 1000.0);
        assert_eq!(metal1_limit_ua(500), 500.0);
        assert_eq!(metal1_limit_ua(300), 360.0);
    }

    #[test]
    fn just_inside_and_just_past_the_limit() {
        let ok = rail(1000, &[0], &[(500, 500.0), (1500, 500.0)]);
        assert_eq!(check(&ok).unwrap().current_ua, 1000.0);
        let past = rail(1000, &[0], &[(500, 500.0), (1500, 500.1)]);
        assert!(check(&past).unwrap_err().contains("1000.1"));
    }

    #[test]
    fn straps_split_the_rail() {
        let r = rail(1000, &[2000], &[(500, 600.0), (1500, 300.0), (2500, 700.0)]);
        let all = segments(&r).unwrap();
        assert_eq!(all.len(), 2);
        assert_eq!(all[0].current_ua, 900.0);
        assert_eq!(all[1].current_ua, 700.0);
    }

    #[test]
    fn shared_rail_counts_both_rows() {
        let row = [(500, 200.0), (1500, 200.0)];
        let both: Vec<(i64, f64)> = row.iter().chain(row.iter()).copied().collect();
        assert!(check(&rail(500, &[0], &row)).is_ok());
        assert!(check(&rail(500, &[0], &both)).is_err());
        assert!(check(&rail(1000, &[0], &both)).is_ok());
    }

    #[test]
    fn worst_is_picked_in_either_order() {
        let a = rail(1000, &[1000], &[(500, 200.0), (1500, 800.0)]);
        let b = rail(1000, &[1000], &[(500, 800.0), (1500, 200.0)]);
        assert_eq!(check(&a).unwrap().current_ua, 800.0);
        assert_eq!(check(&b).unwrap().current_ua, 800.0);
    }

    #[test]
    fn garbled_rails_fail() {
        assert!(segments(&rail(1000, &[], &[(0, 1.0)])).is_err());
        assert!(segments(&rail(0, &[0], &[(0, 1.0)])).is_err());
        assert!(segments(&rail(1000, &[0], &[(10, f64::NAN)])).is_err());
        assert!(segments(&rail(1000, &[0], &[(10, -5.0)])).is_err());
    }
}
