//! Every rule value the layout code uses, with its name in the SG13G2 Layout Rules.
//! Lengths are in nanometres, areas in square nanometres.

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rule {
    pub name: &'static str,
    pub value: i64,
    pub what: &'static str,
}

const fn rule(name: &'static str, value: i64, what: &'static str) -> Rule {
    Rule { name, value, what }
}

pub const GRID: Rule = rule("grid", 5, "manufacturing grid");

pub const NW_A: Rule = rule("NW.a", 620, "NWell width");
pub const NW_B: Rule = rule("NW.b", 620, "NWell space");
pub const NW_C: Rule = rule("NW.c", 310, "NWell enclosure of P+Activ");
pub const NW_D: Rule = rule("NW.d", 310, "NWell space to N+Activ");
pub const NW_E: Rule = rule("NW.e", 240, "NWell enclosure of NWell tie");
pub const NW_F: Rule = rule("NW.f", 240, "NWell space to substrate tie");

pub const ACT_A: Rule = rule("Act.a", 150, "Activ width");
pub const ACT_B: Rule = rule("Act.b", 210, "Activ space");
pub const ACT_C: Rule = rule("Act.c", 230, "Activ extension over gate");
pub const ACT_D: Rule = rule("Act.d", 122_000, "Activ area");

pub const GAT_A: Rule = rule("Gat.a", 130, "GatPoly width");
pub const GAT_B: Rule = rule("Gat.b", 180, "GatPoly space");
pub const GAT_C: Rule = rule("Gat.c", 180, "GatPoly extension over Activ");
pub const GAT_D: Rule = rule("Gat.d", 70, "GatPoly space to Activ");
pub const GAT_E: Rule = rule("Gat.e", 90_000, "GatPoly area");

pub const PSD_A: Rule = rule("pSD.a", 310, "pSD width");
pub const PSD_B: Rule = rule("pSD.b", 310, "pSD space");
pub const PSD_C: Rule = rule("pSD.c", 180, "pSD enclosure of P+Activ in NWell");
pub const PSD_C1: Rule = rule("pSD.c1", 30, "pSD enclosure of P+Activ in PWell");
pub const PSD_D: Rule = rule("pSD.d", 180, "pSD space to N+Activ in PWell");
pub const PSD_D1: Rule = rule("pSD.d1", 30, "pSD space to N+Activ in NWell");
pub const PSD_I: Rule = rule("pSD.i", 300, "pSD enclosure of PFET gate");
pub const PSD_J: Rule = rule("pSD.j", 300, "pSD space to NFET gate");
pub const PSD_N: Rule = rule("pSD.n", 180, "pSD enclosure of p-type poly resistor");

pub const EXTB_A: Rule = rule("EXTB.a", 310, "EXTBlock width");
pub const EXTB_B: Rule = rule("EXTB.b", 310, "EXTBlock space");
pub const EXTB_C: Rule = rule("EXTB.c", 310, "EXTBlock space to pSD");

pub const SAL_A: Rule = rule("Sal.a", 420, "SalBlock width");
pub const SAL_B: Rule = rule("Sal.b", 420, "SalBlock space");
pub const SAL_C: Rule = rule("Sal.c", 200, "SalBlock extension over GatPoly");
pub const SAL_D: Rule = rule("Sal.d", 200, "SalBlock space to unrelated Activ or GatPoly");
pub const SAL_E: Rule = rule("Sal.e", 200, "SalBlock space to Cont");

pub const CNT_A: Rule = rule("Cnt.a", 160, "Cont width");
pub const CNT_B: Rule = rule("Cnt.b", 180, "Cont space");
pub const CNT_C: Rule = rule("Cnt.c", 70, "Activ enclosure of Cont");
pub const CNT_D: Rule = rule("Cnt.d", 70, "GatPoly enclosure of Cont");
pub const CNT_E: Rule = rule("Cnt.e", 140, "Cont on GatPoly space to Activ");
pub const CNT_F: Rule = rule("Cnt.f", 110, "Cont on Activ space to GatPoly");
pub const CNT_G2: Rule = rule("Cnt.g2", 90, "pSD overlap of Cont on pSD-Activ");

pub const RPPD_A: Rule = rule("Rppd.a", 500, "rppd GatPoly width");
pub const RPPD_B: Rule = rule("Rppd.b", 180, "pSD enclosure of rppd GatPoly");
pub const RPPD_C: Rule = rule("Rppd.c", 200, "SalBlock space to Cont on rppd");
pub const RPPD_D: Rule = rule("Rppd.d", 180, "EXTBlock enclosure of rppd GatPoly");
pub const RPPD_E: Rule = rule("Rppd.e", 500, "rppd SalBlock length");

pub const M1_A: Rule = rule("M1.a", 160, "Metal1 width");
pub const M1_B: Rule = rule("M1.b", 180, "Metal1 space");
pub const M1_C1: Rule = rule("M1.c1", 50, "Metal1 endcap enclosure of Cont");
pub const M1_D: Rule = rule("M1.d", 90_000, "Metal1 area");
pub const M1_E: Rule = rule("M1.e", 220, "Metal1 space to a line wider than 0.3 um");

pub const V1_A: Rule = rule("V1.a", 190, "Via1 width");
pub const V1_B: Rule = rule("V1.b", 220, "Via1 space");
pub const V1_C: Rule = rule("V1.c", 10, "Metal1 enclosure of Via1");
pub const V1_C1: Rule = rule("V1.c1", 50, "Metal1 endcap enclosure of Via1");

pub const MN_A: Rule = rule("Mn.a", 200, "Metal2 to Metal5 width");
pub const MN_B: Rule = rule("Mn.b", 210, "Metal2 to Metal5 space");
pub const MN_C1: Rule = rule("Mn.c1", 50, "Metal(n) endcap enclosure of Via(n-1)");
pub const MN_D: Rule = rule("Mn.d", 144_000, "Metal2 to Metal5 area");
pub const MN_E: Rule = rule("Mn.e", 240, "Metal(n) space to a line wider than 0.39 um");

pub const VN_A: Rule = rule("Vn.a", 190, "Via2 to Via4 width");
pub const VN_B: Rule = rule("Vn.b", 220, "Via2 to Via4 space");
pub const VN_C: Rule = rule("Vn.c", 5, "Metal(n) enclosure of Via(n)");
pub const VN_C1: Rule = rule("Vn.c1", 50, "Metal(n) endcap enclosure of Via(n)");

pub const LU_A: Rule = rule("LU.a", 20_000, "P+Activ in NWell to an NWell tie");
pub const LU_B: Rule = rule("LU.b", 20_000, "N+Activ in PWell to a substrate tie");

/// SG13G2 Process Specification, section 2.15, 11 years at 105 C; currents in microamperes.
pub const JMAX_M1_UA_PER_UM: Rule = rule("JMAXM1", 1000, "Metal1 current per um of width, w > 0.36 um");
pub const IMAX_M1_UA: Rule = rule("IMAXM1", 360, "Metal1 current, w 0.16 to 0.36 um");
pub const JMAX_VIA1_UA: Rule = rule("JMAXVIA1", 400, "current per Via1");
pub const JMAX_CNT_UA: Rule = rule("JMAXCNT", 300, "current per Cont");

pub const TABLE: &[Rule] = &[
    GRID, NW_A, NW_B, NW_C, NW_D, NW_E, NW_F, ACT_A, ACT_B, ACT_C, ACT_D, GAT_A, GAT_B, GAT_C, GAT_D, GAT_E, PSD_A,
    PSD_B, PSD_C, PSD_C1, PSD_D, PSD_D1, PSD_I, PSD_J, PSD_N, EXTB_A, EXTB_B, EXTB_C, SAL_A, SAL_B, SAL_C, SAL_D,
    SAL_E, CNT_A, CNT_B, CNT_C, CNT_D, CNT_E, CNT_F, CNT_G2, RPPD_A, RPPD_B, RPPD_C, RPPD_D, RPPD_E, M1_A, M1_B,
    M1_C1, M1_D, M1_E, V1_A, V1_B, V1_C, V1_C1, MN_A, MN_B, MN_C1, MN_D, MN_E, VN_A, VN_B, VN_C, VN_C1, LU_A, LU_B,
    JMAX_M1_UA_PER_UM, IMAX_M1_UA, JMAX_VIA1_UA, JMAX_CNT_UA,
];

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_are_unique() {
        for (i, a) in TABLE.iter().enumerate() {
            for b in &TABLE[i + 1..] {
                assert_ne!(a.name, b.name);
            }
        }
    }

    #[test]
    fn lengths_sit_on_the_grid() {
        for rule in TABLE.iter().filter(|r| r.name.contains('.') && !r.what.contains("area")) {
            assert_eq!(rule.value % GRID.value, 0, "{} is off the grid", rule.name);
        }
    }
}
