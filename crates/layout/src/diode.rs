//! Antenna protection diode generator: a square of n+ diffusion in the p-substrate under the kit's diode marker
//! (sky130 areaid.diode over diff + nsdm; IHP Recog.diode over Activ outside pSD), contacted up to a met1 pad (pin K,
//! the protected net, the cathode), inside a p-tap ring (pin A, the substrate, the anode). Extracted by Magic as the
//! kit's own diode (sky130_fd_pr__diode_pw2nd_05v5 with area/perim, dantenna with w/l).

use crate::cell::{Cell, Rect};
use crate::netlist::NetlistFragment;
use crate::util::{cont_to_m1, m1_strip_w_for_via, tap_ring};
use crate::LayoutError;
use ciliafront_circuits::netlist::device_card;
use ciliafront_circuits::Device;
use ciliafront_kits::rules::{for_kit, LayerKey as L, Role as R};
use ciliafront_kits::{DevKind, Kit, KitId};

const FILE: &str = "crates/layout/src/diode.rs";

fn err(field: &str, reason: impl Into<String>) -> LayoutError {
    LayoutError::new(FILE, field, reason)
}

/// A square protection diode of side `side_nm` (the description's w = l) with pins K (cathode) and A (substrate).
pub fn diode(kit: &Kit, side_nm: i64) -> Result<(Cell, NetlistFragment), LayoutError> {
    let k = for_kit(kit.id);
    if kit.model(DevKind::Diode).is_none() {
        return Err(err("kind", format!("kit {} has no protection diode model", kit.id.name())));
    }
    if !k.on_grid(side_nm) {
        return Err(err("side_nm", format!("{side_nm} nm is off the {} nm grid", k.grid)));
    }
    let cw = k.r(R::ContW)?;
    let aec = k.r(R::ActiveEncCont)?;
    if side_nm < cw + 2 * aec {
        return Err(err("side_nm", format!("{side_nm} nm holds no contact ({} nm with the active's enclosure)", cw + 2 * aec)));
    }
    if side_nm > ciliafront_kits::limits::MOS_MAX_W_NM {
        return Err(err("side_nm", format!("{side_nm} nm is above the largest drawn diffusion {} nm", ciliafront_kits::limits::MOS_MAX_W_NM)));
    }
    let name = format!("dant_s{side_nm}");
    let mut c = Cell::new(name.clone());
    let act = Rect::new(0, 0, side_nm, side_nm);
    c.add(L::Active, act);
    c.add(L::DiodeMark, act);
    let ie = k.r(R::ImpEncActive)?;
    if k.kit == KitId::Sky130 {
        // n+ implant (IHP: Activ outside pSD is n+)
        c.add(L::Nimp, act.grow(ie));
    }
    let region = act.grow(-aec);
    let m1 = cont_to_m1(k, &mut c, region, m1_strip_w_for_via(k)?.max(k.r(R::Met1W)?), None, &format!("{name}.k"))?;
    c.port("K", L::Met1, m1);
    // p-tap ring, its implant clear of the diode's n implant
    let bb = c.bbox_of(&[L::Active, L::Li, L::Met1, L::Cont]).ok_or_else(|| err("side_nm", "empty diode"))?;
    let mut gap = k.r(R::TapActiveSpace)?.max(k.r(R::Met1Space)?).max(2 * ie + k.grid);
    if k.has(R::LiSpace) {
        gap = gap.max(k.r(R::LiSpace)?);
    }
    if k.kit == KitId::Sky130 {
        // nsdm (act + ie) and the ring's psdm (ring - ie) must not meet
        gap = gap.max(-bb.min_inset(&act.grow(ie)) + ie + k.grid);
    }
    let inner = bb.grow(k.snap_up(gap));
    let (_, bot) = tap_ring(k, &mut c, inner, false, &format!("{name}.tap"))?;
    c.port("A", L::Met1, bot);
    let card = device_card(kit, &Device { name: "D1".into(), kind: DevKind::Diode, w_nm: side_nm, l_nm: side_nm, nf: 1, m: 1, nets: vec!["A".into(), "K".into()] });
    Ok((c, NetlistFragment { pins: vec!["A".into(), "K".into()], cards: vec![card] }))
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn diode_has_both_pins_and_the_marker_over_its_active() {
        for id in KitId::ALL {
            let (c, f) = diode(id.kit(), 1000).unwrap();
            assert!(c.ports.iter().any(|p| p.name == "K") && c.ports.iter().any(|p| p.name == "A"), "{id}");
            let act: Vec<_> = c.shapes.iter().filter(|s| s.layer == L::Active).map(|s| s.rect).collect();
            let mark: Vec<_> = c.shapes.iter().filter(|s| s.layer == L::DiodeMark).map(|s| s.rect).collect();
            assert_eq!(mark, vec![Rect::new(0, 0, 1000, 1000)], "{id}");
            assert!(act.contains(&Rect::new(0, 0, 1000, 1000)), "{id}");
            assert!(f.cards[0].starts_with("XD1 A K "), "{id}: {}", f.cards[0]);
        }
        assert!(diode(KitId::Sg13g2.kit(), 100).is_err());
        assert!(diode(KitId::Sg13g2.kit(), 1001).is_err());
    }
}
