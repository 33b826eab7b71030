//! What our layout generators can draw, in one place: the parameter-set validator (crates/circuits) refuses what
//! the generators (crates/layout) would refuse, because both read these values. Kit design rules (minimum widths,
//! the MIM unit's largest side or area) stay in the kit's rule table (`rules::Role::MimMaxSide`, `MimMaxArea`) and
//! device models (`Model::min_w_nm`); these are the limits of our own generators, the same for every kit.

/// Fingers of one drawn MOS cell (a longer device is drawn as several cells).
pub const MOS_MAX_FINGERS: u32 = 200;
/// Multiplier of one MOS device: the generator draws `nf * m` fingers, at most this many copies of a cell's row.
pub const MOS_MAX_MULT: u32 = 50;
/// Widest MOS finger (nm) the generator takes: the block splits fingers above the latch-up distance into parts,
/// each one a cell of this width at most.
pub const MOS_MAX_W_NM: i64 = 100_000;
/// Longest MOS gate (nm): the gate strap and its contacts are laid out for at most this length.
pub const MOS_MAX_L_NM: i64 = 200_000;
/// Widest poly resistor body (nm): the head contacts are laid out for at most this width.
pub const RES_MAX_W_NM: i64 = 20_000;
/// Longest segment of one resistor cell (nm).
pub const RES_MAX_SEG_L_NM: i64 = 1_000_000;
/// Series segments of one resistor cell.
pub const RES_MAX_SEGMENTS: u32 = 200;
/// Longest resistor segment (nm) the block drawing keeps in one piece; a longer resistor is drawn as equal series
/// segments of at most this length, at most `RES_MAX_SEGMENTS` of them.
pub const RES_DRAW_SEG_L_NM: i64 = 100_000;
/// Parallel copies of one resistor (each a cell of its own).
pub const RES_MAX_MULT: u32 = 50;
/// Units of one MIM array (rows x cols on one bottom plate).
pub const MIM_MAX_UNITS: u32 = 400;
/// Devices of one bipolar array.
pub const PNP_MAX_MULT: u32 = 64;
/// Unit segments of one resistor string of a block (R2 of one gain, a divider, a bandgap resistor): every such
/// count the block builders take is at most this, and a gain needs at least `gain` units of its string.
pub const STRING_MAX_UNITS: u32 = 2000;

/// Longest resistor of one device (nm): the most series segments of the longest segment the block draws.
pub const fn res_max_l_nm() -> i64 {
    RES_DRAW_SEG_L_NM * RES_MAX_SEGMENTS as i64
}
