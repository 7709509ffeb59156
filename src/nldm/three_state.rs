// ----------------------------------------------------------------------------
// nldm/three_state.rs    Three-state enable, disable and open-output sessions
// ----------------------------------------------------------------------------

// Char calls these once its three-state arcs are wired in.

use crate::hold::LEVEL_SHARE;
use crate::liberty::Thresholds;
use crate::spice::output::Record;
use crate::spice::{render, spice_num, Records, Runner};
use crate::units::{a_from_ma, f_from_ff, ff_from_f, ps_from_s, s_from_ps};

use super::arcs::{Edge, Side, ThreeState};
use super::grid::Value;
use super::session::{column, input_threshold, point_records, PinProbe, PincapCell, Stimulus, PINCAP_SLEW_PS, START_PS, STEPS_PER_OUTPUT_EDGE, STEPS_PER_RAMP, STOP_CELL_CAP_FF};

const ENABLE_TEMPLATE:  &str = include_str!("../../templates/char_enable.sp");
const DISABLE_TEMPLATE: &str = include_str!("../../templates/char_disable.sp");
const ZCAP_TEMPLATE:    &str = include_str!("../../templates/char_zcap.sp");

// ---------------------------------------------------------------- Constants

// An enable transient starts with the output within this share of the
// supply from the rail opposite its driven level. Released by the pull,
// the open output drifts about 11 mV in the quiet time before the ramp.
pub const START_SHARE: f64 = 0.05;

// Enable history. The cell drives its level from the operating point, is
// disabled by a fast edge, and another driver then pulls the bus to the
// other rail through a resistor and lets go before the enable ramp. The
// driver's inner nodes so keep the charge of the level it drove. An open
// output that starts at the other rail by .ic instead has those nodes at
// their DC level, and at 1.7 fF and a 952 ps ramp its enable rise read
// 143.9 ps where this history gives 129 ps.
pub const HISTORY_EDGE_PS:     f64 = 20.0;
pub const HISTORY_PULL_AT_PS:  f64 = 100.0;
pub const HISTORY_PULL_KOHM:   f64 = 1.0;
pub const HISTORY_PULL_MIN_PS: f64 = 500.0;
pub const HISTORY_PULL_RC:     f64 = 8.0;
pub const HISTORY_QUIET_PS:    f64 = 200.0;

// Disable load: a fixed resistor from Z to the rail opposite the driven
// level, beside the table's capacitance. At hot-slow 50 kΩ holds the driven
// level 0.032 V from VSS and 0.054 V from VDD, and still draws about 21 µA,
// far above the open output's leakage of about 1 nA.
pub const DISABLE_PULL_KOHM: f64 = 50.0;

// The driver has let go when its current falls to this share of its
// driven value.
pub const RELEASE_SHARE: f64 = 0.10;

// Disable stop time: ramp end plus this. The driver lets go within the
// enable ramp and one internal stage, whatever the load.
pub const DISABLE_AFTER_PS: f64 = 400.0;

// Open output capacitance: the swing about each bias, and the biases, as
// shares of the supply. The lowest and highest swings end at the rails.
pub const ZCAP_SWING_SHARE: f64      = 0.10;
pub const ZCAP_BIAS_SHARES: [f64; 3] = [0.05, 0.50, 0.95];

// Settling after each swing's ramp, inside the integral. At mid-supply an
// inner node that reaches Z only through a weakly conducting transistor
// takes about 1 ns to follow (hot-slow, A = 0), so a window of the ramp
// alone reads 4.15 fF where the settled charge and a 10 MHz .ac point both
// give 5.09 fF.
pub const ZCAP_SETTLE_PS: f64 = 2000.0;

// ---------------------------------------------------------------- Deck parts

fn rail(high: bool) -> &'static str { if high { "vdd" } else { "0" } }

// ---------------------------------------------------------------- Enable

// Edge is the output's: rise takes Z from 0 to 1 (cell_rise), fall from 1
// to 0 (cell_fall).
pub fn enable_deck(stim: &Stimulus, header: &str, ts: &ThreeState, edge: Edge, points: &[(f64, f64)]) -> Result<String, String> {
    // ngspice's compose makes a scalar of one value, which cannot be indexed.
    if points.len() < 2 { return Err(format!("an enable session needs at least two points, not {}", points.len())); }
    let input = ts.enable_edge();
    let limits = &stim.thresholds;
    let (v_from, v_to) = stim.levels(input);
    let (output_threshold, first, second) = match edge {
        Edge::Rise => (limits.output_rise, limits.slew_lower_rise, limits.slew_upper_rise),
        Edge::Fall => (limits.output_fall, limits.slew_upper_fall, limits.slew_lower_fall),
    };
    let start_level = match edge { Edge::Rise => 0.0, Edge::Fall => stim.vdd };

    let mut instances = Vec::new();
    let mut alters = Vec::new();
    let mut measures = Vec::new();
    let mut fields = Vec::new();
    for (k, side) in ts.sides(edge == Edge::Rise).iter().enumerate() {
        instances.push(stim.instance(&format!("X{k}"), &format!("y{k}"), &ts.pin, "en", side)?);
        instances.push(format!("C{k} y{k} 0 {}", spice_num(f_from_ff(points[0].1))));
        instances.push(format!("B{k} y{k} 0 i=v(pull)*(v(y{k})-{})", spice_num(start_level)));
        alters.push(format!("  alter c{k} = $&cl"));
        measures.push(format!("  meas tran level{k} find v(y{k}) at=$&start"));
        measures.push(format!("  meas tran delay{k} trig v(en) val={} {}=1 td=$&quiet targ v(y{k}) val={} {}=1 td=$&quiet",
            spice_num(input_threshold(limits, input) * stim.vdd), input, spice_num(output_threshold * stim.vdd), edge));
        measures.push(format!("  meas tran slew{k} trig v(y{k}) val={} {edge}=1 td=$&quiet targ v(y{k}) val={} {edge}=1 td=$&quiet",
            spice_num(first * stim.vdd), spice_num(second * stim.vdd)));
        fields.push(format!("level{k}=$&level{k} delay{k}=$&delay{k} slew{k}=$&slew{k}"));
    }

    // History times of each point, which the load's pull time sets
    let release = |load: f64| HISTORY_PULL_AT_PS + HISTORY_PULL_MIN_PS.max(HISTORY_PULL_RC * HISTORY_PULL_KOHM * (load + STOP_CELL_CAP_FF));
    let start = |load: f64| release(load) + HISTORY_QUIET_PS;
    let values = [
        ("models",    header.to_string()),
        ("vdd",       spice_num(stim.vdd)),
        ("v_from",    spice_num(v_from)),
        ("v_to",      spice_num(v_to)),
        ("instances", instances.join("\n")),
        ("slews",     column(points, &|slew, _| s_from_ps(slew))),
        ("loads",     column(points, &|_, load| f_from_ff(load))),
        ("ramps",     column(points, &|slew, _| s_from_ps(stim.ramp_ps(slew, input)))),
        ("stops",     column(points, &|slew, load| s_from_ps(stim.stop_ps(stim.ramp_ps(slew, input), load, edge) - START_PS + start(load)))),
        ("starts",    column(points, &|_, load| s_from_ps(start(load)))),
        ("releases",  column(points, &|_, load| s_from_ps(release(load)))),
        ("quiets",    column(points, &|_, load| s_from_ps(release(load)))),
        ("edge",      spice_num(s_from_ps(HISTORY_EDGE_PS))),
        ("pull_at",   spice_num(s_from_ps(HISTORY_PULL_AT_PS))),
        ("pull_g",    spice_num(1e-3 / HISTORY_PULL_KOHM)),
        ("steps",     column(points, &|slew, load| s_from_ps(stim.step_ps(stim.ramp_ps(slew, input), load, edge)))),
        ("alters",    alters.join("\n")),
        ("measures",  measures.join("\n")),
        ("fields",    fields.join(" ")),
    ];
    render(ENABLE_TEMPLATE, "char_enable.sp", &values)
}

// One value a point, the slowest side state: the largest delay and,
// separately, the largest output slew.
pub fn enable_values(stim: &Stimulus, records: &Records, ts: &ThreeState, edge: Edge, count: usize) -> Result<Vec<Value>, String> {
    let start_level = match edge { Edge::Rise => 0.0, Edge::Fall => stim.vdd };
    let mut out = Vec::new();
    for record in point_records(records, count)? {
        let mut worst = Value { delay: f64::NEG_INFINITY, slew: f64::NEG_INFINITY };
        for k in 0..ts.sides(edge == Edge::Rise).len() {
            let v = records.values(record, &[&format!("level{k}"), &format!("delay{k}"), &format!("slew{k}")])?;
            if (v[0] - start_level).abs() > START_SHARE * stim.vdd {
                return Err(format!("{}: the output starts at {} V, not at the other rail {} V, in '{}'",
                    records.deck.display(), v[0], start_level, record.line));
            }
            let (delay, slew) = (ps_from_s(v[1]), ps_from_s(v[2]));
            if !(slew > 0.0) {
                return Err(format!("{}: output slew {} ps is not positive in '{}'", records.deck.display(), slew, record.line));
            }
            worst.delay = worst.delay.max(delay);
            worst.slew = worst.slew.max(slew);
        }
        out.push(worst);
    }
    Ok(out)
}

pub fn enable_session(stim: &Stimulus, runner: &Runner, job: &str, ts: &ThreeState, edge: Edge, points: &[(f64, f64)],
                      progress: &(dyn Fn(&str) + Sync), round: usize) -> Result<Vec<Value>, String> {
    let header = runner.models.header(&[stim.cell.name])?;
    let deck = enable_deck(stim, &header, ts, edge, points)?;
    let records = runner.run(job, &format!("{}-enable-{}-r{}", ts.pin, edge, round), &deck, progress)?;
    enable_values(stim, &records, ts, edge, points.len())
}

// ---------------------------------------------------------------- Disable

// Stop time and maximum step of a disable point. The driver's release
// follows the enable ramp and the driver's own stage, not the load. The
// step is a two-hundredth of the ramp, and at most a fiftieth of the
// driven level's R STOP_CELL_CAP_FF, so that the driver's current edge
// after a slow ramp has steps of its own.
pub fn disable_stop_ps(ramp_ps: f64) -> f64 { START_PS + ramp_ps + DISABLE_AFTER_PS }
pub fn disable_step_ps(ramp_ps: f64, r_driven_kohm: f64) -> f64 {
    (ramp_ps / STEPS_PER_RAMP).min(r_driven_kohm * STOP_CELL_CAP_FF / STEPS_PER_OUTPUT_EDGE)
}

// Largest current in mA that the pull resistor draws from a driven output.
pub fn pull_ma(vdd: f64) -> f64 { vdd / DISABLE_PULL_KOHM }

// Edge names Liberty's table: rise is 0 to Z (cell_rise), fall is 1 to Z
// (cell_fall). The output is pulled to the rail opposite its driven level.
pub fn disable_deck(stim: &Stimulus, header: &str, ts: &ThreeState, edge: Edge, points: &[(f64, f64)]) -> Result<String, String> {
    // ngspice's compose makes a scalar of one value, which cannot be indexed.
    if points.len() < 2 { return Err(format!("a disable session needs at least two points, not {}", points.len())); }
    let input = ts.disable_edge();
    let limits = &stim.thresholds;
    let (v_from, v_to) = stim.levels(input);
    let (upper, lower) = match edge {
        Edge::Rise => (limits.slew_upper_rise, limits.slew_lower_rise),
        Edge::Fall => (limits.slew_upper_fall, limits.slew_lower_fall),
    };

    // Driven low and pulled up for 0 to Z, driven high and pulled down for
    // 1 to Z. The sign makes the driver's current positive in both.
    let (driven_high, pull, sign) = match edge {
        Edge::Rise => (false, "vdd", "1"),
        Edge::Fall => (true, "0", "-1"),
    };
    let r_driven = stim.r_stop(if driven_high { Edge::Rise } else { Edge::Fall });
    // The released driver's current is read just before the stop.
    let rest = spice_num(s_from_ps(0.5 * START_PS));

    let mut instances = Vec::new();
    let mut alters = Vec::new();
    let mut measures = Vec::new();
    let mut fields = Vec::new();
    for (k, side) in ts.sides(driven_high).iter().enumerate() {
        instances.push(stim.instance(&format!("Xd{k}"), &format!("z{k}"), &ts.pin, "en", side)?);
        instances.push(format!("Vp{k} y{k} z{k} 0"));
        instances.push(format!("C{k}  y{k} 0 {}", spice_num(f_from_ff(points[0].1))));
        // kΩ to Ω at the deck
        instances.push(format!("R{k}  y{k} {} {}", pull, spice_num(1e3 * DISABLE_PULL_KOHM)));
        instances.push(stim.instance(&format!("Xo{k}"), &format!("o{k}"), &ts.pin, rail(ts.off), side)?);
        instances.push(format!("Eo{k} o{k} 0 y{k} 0 1"));
        instances.push(stim.instance(&format!("Xf{k}"), &format!("f{k}"), &ts.pin, "en", side)?);
        instances.push(format!("Vf{k} f{k} {} 0", rail(driven_high)));
        alters.push(format!("  alter c{k} = $&cl"));
        measures.push(format!("  let drive{k} = {sign}*(i(vp{k}) + i(eo{k}) + i(vf{k}))"));
        measures.push(format!("  meas tran driven{k} find drive{k} at={}", spice_num(s_from_ps(START_PS))));
        measures.push(format!("  let tend{k} = tstop - {rest}"));
        measures.push(format!("  meas tran after{k} find drive{k} at=$&tend{k}"));
        measures.push(format!("  let release{k} = {}*driven{k}", spice_num(RELEASE_SHARE)));
        measures.push(format!("  let upper{k} = {}*driven{k}", spice_num(upper)));
        measures.push(format!("  let lower{k} = {}*driven{k}", spice_num(lower)));
        // The last crossings count, so that a driver that conducts again
        // after a first fall is not yet taken as released.
        measures.push(format!("  meas tran delay{k} trig v(en) val={} {}=1 targ drive{k} val=$&release{k} fall=last",
            spice_num(input_threshold(limits, input) * stim.vdd), input));
        measures.push(format!("  meas tran slew{k} trig drive{k} val=$&upper{k} fall=last targ drive{k} val=$&lower{k} fall=last"));
        fields.push(format!("driven{k}=$&driven{k} after{k}=$&after{k} delay{k}=$&delay{k} slew{k}=$&slew{k}"));
    }

    let values = [
        ("models",    header.to_string()),
        ("vdd",       spice_num(stim.vdd)),
        ("v_from",    spice_num(v_from)),
        ("v_to",      spice_num(v_to)),
        ("instances", instances.join("\n")),
        ("slews",     column(points, &|slew, _| s_from_ps(slew))),
        ("loads",     column(points, &|_, load| f_from_ff(load))),
        ("ramps",     column(points, &|slew, _| s_from_ps(stim.ramp_ps(slew, input)))),
        ("stops",     column(points, &|slew, _| s_from_ps(disable_stop_ps(stim.ramp_ps(slew, input))))),
        ("start",     spice_num(s_from_ps(START_PS))),
        ("steps",     column(points, &|slew, _| s_from_ps(disable_step_ps(stim.ramp_ps(slew, input), r_driven)))),
        ("alters",    alters.join("\n")),
        ("measures",  measures.join("\n")),
        ("fields",    fields.join(" ")),
    ];
    render(DISABLE_TEMPLATE, "char_disable.sp", &values)
}

// One value a point, the slowest side state: delay is the release delay,
// slew the time the driver's current takes from the upper to the lower
// slew threshold share of its driven value.
pub fn disable_values(stim: &Stimulus, records: &Records, ts: &ThreeState, edge: Edge, count: usize) -> Result<Vec<Value>, String> {
    let most = a_from_ma(pull_ma(stim.vdd));
    let mut out = Vec::new();
    for record in point_records(records, count)? {
        let mut worst = Value { delay: f64::NEG_INFINITY, slew: f64::NEG_INFINITY };
        for k in 0..ts.sides(edge == Edge::Fall).len() {
            let v = records.values(record, &[&format!("driven{k}"), &format!("after{k}"), &format!("delay{k}"), &format!("slew{k}")])?;
            if !(v[0] >= (1.0 - LEVEL_SHARE) * most && v[0] <= (1.0 + 1e-3) * most) {
                return Err(format!("{}: the driven output conducts {} A against {} kOhm, not that of a level within {} of its rail, in '{}'",
                    records.deck.display(), v[0], DISABLE_PULL_KOHM, LEVEL_SHARE, record.line));
            }
            // A copy that fails to take away the open output's own current
            // or the enable pin's coupling leaves it here, after the release.
            if !(v[1].abs() <= 0.5 * RELEASE_SHARE * v[0]) {
                return Err(format!("{}: the released driver still conducts {} A of its driven {} A at the end, in '{}'",
                    records.deck.display(), v[1], v[0], record.line));
            }
            let (delay, slew) = (ps_from_s(v[2]), ps_from_s(v[3]));
            if !(slew > 0.0) {
                return Err(format!("{}: release time {} ps is not positive in '{}'", records.deck.display(), slew, record.line));
            }
            worst.delay = worst.delay.max(delay);
            worst.slew = worst.slew.max(slew);
        }
        out.push(worst);
    }
    Ok(out)
}

pub fn disable_session(stim: &Stimulus, runner: &Runner, job: &str, ts: &ThreeState, edge: Edge, points: &[(f64, f64)],
                       progress: &(dyn Fn(&str) + Sync), round: usize) -> Result<Vec<Value>, String> {
    let header = runner.models.header(&[stim.cell.name])?;
    let deck = disable_deck(stim, &header, ts, edge, points)?;
    let records = runner.run(job, &format!("{}-disable-{}-r{}", ts.pin, edge, round), &deck, progress)?;
    disable_values(stim, &records, ts, edge, points.len())
}

// The disable arc's definition, a comment for the Liberty header.
pub fn disable_comment(thresholds: &Thresholds, ts: &ThreeState) -> String {
    let pct = |share: f64| format!("{} %", (share * 100.0 * 1e6).round() / 1e6);
    let span = |upper: f64, lower: f64| format!("from {} to {}", pct(upper), pct(lower));
    let (rise, fall) = (span(thresholds.slew_upper_rise, thresholds.slew_lower_rise), span(thresholds.slew_upper_fall, thresholds.slew_lower_fall));
    let spans = if rise == fall { rise } else { format!("{} for rise_transition and {} for fall_transition", rise, fall) };
    let text = format!(
        "Three-state disable (timing_type three_state_disable): Z carries the table's load capacitance and a fixed \
         {} kOhm resistor to the rail opposite its driven level, to VDD for cell_rise (0 to Z) and to VSS for \
         cell_fall (1 to Z). The delay runs from the {} pin's {} crossing until the current that the driver \
         conducts at Z has fallen for the last time to {} of its driven value before the edge. That current is \
         the current into Z less those of two copies of the cell: a disabled one whose Z follows the same \
         voltage, for the charging of Z's own capacitance with the driver off, which the pin's capacitance \
         states, and one whose {} pin takes the same ramp while its Z is held at the driven rail, where its \
         driver conducts nothing, for the enable pin's coupling into Z. Neither the load's RC time nor these \
         currents count as drive. rise_transition and fall_transition hold the time in which the driver's \
         current falls {} of its driven value; a released net has no edge of its own.",
        DISABLE_PULL_KOHM, ts.pin, pct(input_threshold(thresholds, ts.disable_edge())), pct(RELEASE_SHARE), ts.pin, spans);
    let mut lines = vec![String::new()];
    for word in text.split_whitespace() {
        let last = lines.last_mut().unwrap();
        if !last.is_empty() && last.len() + 1 + word.len() > 72 {
            lines.push(word.to_string());
        } else {
            if !last.is_empty() { last.push(' '); }
            last.push_str(word);
        }
    }
    let body: Vec<String> = lines.iter().map(|l| format!("   {}", l)).collect();
    format!("/*\n{}\n*/\n", body.join("\n"))
}

// ---------------------------------------------------------------- Open output capacitance

// One open-output capacitance: the input state with the enable pin off,
// the swing's centre, and the charge over the rising and the falling swing
// less the leakage, over the swing. A row without a centre is the swing
// from VSS to VDD by the input pins' definition.
#[derive(Debug, Clone, PartialEq)]
pub struct ZCap {
    pub state:   String,
    pub bias_v:  Option<f64>,
    pub rise_ff: f64,
    pub fall_ff: f64,
}

struct Probe {
    state: String,
    side:  Side,
    bias:  f64,
}

// Every data state with its label, the enable pin off, in order of its
// inputs' code.
fn off_states(stim: &Stimulus, ts: &ThreeState) -> Vec<(String, Side)> {
    let mut sides: Vec<Side> = [ts.low.clone(), ts.high.clone()].concat();
    sides.sort_by_key(|side| side.iter().map(|(_, v)| *v).collect::<Vec<bool>>());
    let inputs = stim.cell.inputs(&stim.ports);
    sides.into_iter().map(|side| {
        let state = inputs.iter().map(|name| {
            let level = if *name == ts.pin { ts.off } else { side.iter().find(|(n, _)| n == name).is_some_and(|(_, v)| *v) };
            format!("{}={}", name, level as u8)
        }).collect::<Vec<_>>().join(" ");
        (state, side)
    }).collect()
}

// Every data state at every bias.
fn zcap_probes(stim: &Stimulus, ts: &ThreeState) -> Vec<Probe> {
    let mut out = Vec::new();
    for (state, side) in off_states(stim, ts) {
        for share in ZCAP_BIAS_SHARES {
            out.push(Probe { state: state.clone(), side: side.clone(), bias: share * stim.vdd });
        }
    }
    out
}

// Ramp, swing start and end times, and the stop, in ps.
fn zcap_times(stim: &Stimulus) -> (f64, [f64; 5], f64) {
    let ramp = PINCAP_SLEW_PS / stim.thresholds.slew_span_rise().min(stim.thresholds.slew_span_fall());
    let t0 = START_PS;
    let t1 = t0 + ramp;
    let t2 = t1 + ZCAP_SETTLE_PS;
    let t3 = t2 + ramp;
    let t4 = t3 + ZCAP_SETTLE_PS;
    // ngspice cannot find a value at the stop time itself.
    (ramp, [t0, t1, t2, t3, t4], t4 + START_PS)
}

pub fn zcap_deck(stim: &Stimulus, header: &str, ts: &ThreeState) -> Result<String, String> {
    let (ramp, [t0, t1, t2, t3, t4], stop) = zcap_times(stim);
    let half = 0.5 * ZCAP_SWING_SHARE * stim.vdd;
    let at = |ps: f64| spice_num(s_from_ps(ps));
    // A value read at a ramp's first corner already holds some of its
    // charging current, so the rest is read just before it.
    let rest = |ps: f64| ps - 0.5 * START_PS;
    let mut instances = Vec::new();
    let mut measures = Vec::new();
    for (k, probe) in zcap_probes(stim, ts).iter().enumerate() {
        let (low, high) = (probe.bias - half, probe.bias + half);
        let pwl = [(0.0, low), (t0, low), (t1, high), (t2, high), (t3, low)].iter()
            .map(|(time, volts)| format!("{} {}", at(*time), spice_num(*volts)))
            .collect::<Vec<_>>().join(" ");
        instances.push(format!("* {} about {:.4} V", probe.state, probe.bias));
        instances.push(stim.instance(&format!("Xz{k}"), &format!("z{k}"), &ts.pin, rail(ts.off), &probe.side)?);
        instances.push(format!("Vz{k} z{k} 0 pwl({pwl})"));
        measures.push(format!("meas tran ilo{k} find i(vz{k}) at={}", at(rest(t0))));
        measures.push(format!("meas tran ihi{k} find i(vz{k}) at={}", at(rest(t2))));
        measures.push(format!("meas tran iend{k} find i(vz{k}) at={}", at(t4)));
        measures.push(format!("meas tran qup{k} integ i(vz{k}) from={} to={}", at(t0), at(t2)));
        measures.push(format!("meas tran qdn{k} integ i(vz{k}) from={} to={}", at(t2), at(t4)));
        measures.push(format!("echo \"OVX zcap k={k} ilo=$&ilo{k} ihi=$&ihi{k} iend=$&iend{k} qup=$&qup{k} qdn=$&qdn{k}\""));
    }
    let values = [
        ("models",    header.to_string()),
        ("vdd",       spice_num(stim.vdd)),
        ("instances", instances.join("\n")),
        ("tmax",      at(ramp / STEPS_PER_RAMP)),
        ("stop",      at(stop)),
        ("measures",  measures.join("\n")),
    ];
    render(ZCAP_TEMPLATE, "char_zcap.sp", &values)
}

// The source current is positive out of the cell. The leakage over each
// window is taken as the mean of its ends over the ramp and the end value
// over the settling.
pub fn zcap_values(stim: &Stimulus, records: &Records, ts: &ThreeState) -> Result<Vec<ZCap>, String> {
    let probes = zcap_probes(stim, ts);
    let found: Vec<&Record> = records.all("zcap").collect();
    if found.len() != probes.len() {
        return Err(format!("{}: {} capacitances reported, {} run", records.deck.display(), found.len(), probes.len()));
    }
    let (ramp, _, _) = zcap_times(stim);
    let (ramp, settle) = (s_from_ps(ramp), s_from_ps(ZCAP_SETTLE_PS));
    let swing = ZCAP_SWING_SHARE * stim.vdd;
    let mut out = Vec::new();
    for (k, (probe, record)) in probes.iter().zip(found).enumerate() {
        if !record.fields.iter().any(|field| *field == format!("k={}", k)) {
            return Err(format!("{}: expected k={} in '{}'", records.deck.display(), k, record.line));
        }
        let v = records.values(record, &["ilo", "ihi", "iend", "qup", "qdn"])?;
        let (ilo, ihi, iend, qup, qdn) = (v[0], v[1], v[2], v[3], v[4]);
        let rise = ff_from_f((-qup + 0.5 * (ilo + ihi) * ramp + ihi * settle) / swing);
        let fall = ff_from_f((qdn - 0.5 * (ihi + iend) * ramp - iend * settle) / swing);
        if !(rise > 0.0 && fall > 0.0) {
            return Err(format!("{}: open output capacitance is not positive (rise {} fF, fall {} fF) in '{}'",
                records.deck.display(), rise, fall, record.line));
        }
        out.push(ZCap { state: probe.state.clone(), bias_v: Some(probe.bias), rise_ff: rise, fall_ff: fall });
    }
    Ok(out)
}

// ---------------------------------------------------------------- Open output, full swing

// Z swings as an input pin does, from VSS to VDD and back at the pin
// capacitance slew, with the driver off. One cell copy a data state. Z is
// the swinging pin, so the copies carry no load.
fn swing_probes(stim: &Stimulus, ts: &ThreeState) -> Vec<(String, PinProbe)> {
    off_states(stim, ts).into_iter().map(|(state, mut side)| {
        side.push((ts.pin.clone(), ts.off));
        (state, PinProbe { pin: stim.cell.output.to_string(), side, guesses: Vec::new() })
    }).collect()
}

fn swing_cell(stim: &Stimulus) -> PincapCell<'_> {
    PincapCell { outputs: Vec::new(), ..stim.pincap_cell() }
}

fn swing_deck(stim: &Stimulus, header: &str, ts: &ThreeState) -> Result<String, String> {
    let probes: Vec<PinProbe> = swing_probes(stim, ts).into_iter().map(|(_, probe)| probe).collect();
    swing_cell(stim).deck(header, &probes)
}

fn swing_values(stim: &Stimulus, records: &Records, ts: &ThreeState) -> Result<Vec<ZCap>, String> {
    let (states, probes): (Vec<String>, Vec<PinProbe>) = swing_probes(stim, ts).into_iter().unzip();
    let values = swing_cell(stim).values(records, &probes)?;
    Ok(states.into_iter().zip(values)
        .map(|(state, (_, rise, fall))| ZCap { state, bias_v: None, rise_ff: rise, fall_ff: fall })
        .collect())
}

// ---------------------------------------------------------------- Open output, session

// The rows at every bias, then the full-swing rows: two transients.
pub fn z_capacitance(stim: &Stimulus, runner: &Runner, job: &str, ts: &ThreeState,
                     progress: &(dyn Fn(&str) + Sync)) -> Result<Vec<ZCap>, String> {
    let header = runner.models.header(&[stim.cell.name])?;
    let deck = zcap_deck(stim, &header, ts)?;
    let records = runner.run(job, "zcap", &deck, progress)?;
    let mut rows = zcap_values(stim, &records, ts)?;
    let deck = swing_deck(stim, &header, ts)?;
    let records = runner.run(job, "zswing", &deck, progress)?;
    rows.extend(swing_values(stim, &records, ts)?);
    Ok(rows)
}

// The Liberty's driver-off capacitance, rise and fall: the largest
// full-swing value of each edge over the data states, since the data
// levels of the other drivers on a bus are not known.
pub fn open_capacitance(rows: &[ZCap]) -> Result<(f64, f64), String> {
    let swing: Vec<&ZCap> = rows.iter().filter(|row| row.bias_v.is_none()).collect();
    if swing.is_empty() { return Err("no full-swing capacitance of the open output".into()); }
    let most = |value: &dyn Fn(&ZCap) -> f64| swing.iter().map(|row| value(row)).fold(f64::NEG_INFINITY, f64::max);
    Ok((most(&|row| row.rise_ff), most(&|row| row.fall_ff)))
}

// Rows of the open output in the pin capacitance file.
pub fn zcap_lines(preset: &str, cell: &str, pin: &str, rows: &[ZCap]) -> String {
    rows.iter().map(|row| {
        let bias = row.bias_v.map(|v| format!("{:.6}", v)).unwrap_or_default();
        format!("{},{},{},{},{},{:.6},{:.6}\n", preset, cell, pin, row.state, bias, row.rise_ff, row.fall_ff)
    }).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::CellSpec;
    use super::super::arcs::Sense;
    use crate::kit::Kit;
    use crate::preset::Preset;
    use crate::spice::Models;
    use super::super::session::{fine_step_misses, with_steps, FINE_STEP_PS};

    // Largest chord resistances of holding.csv at hot-slow, held high and held low.
    const R_STOP_KOHM: [f64; 2] = [3.85, 2.71];

    fn stimulus(kit: &Kit, preset: &Preset) -> Stimulus {
        let cell = CellSpec::by_name("sg13g2_ebufn_2").unwrap();
        Stimulus {
            cell, ports: kit.cell(cell.name).unwrap().ports, vdd: preset.vdd,
            thresholds: kit.thresholds(preset).unwrap(), r_stop_kohm: R_STOP_KOHM,
        }
    }

    fn setup(tag: &str) -> (Stimulus, ThreeState, Runner, std::path::PathBuf) {
        let kit = Kit::open(crate::kit::KIT).expect("kit");
        let preset = Preset::by_name("hot-slow").unwrap();
        let s = stimulus(&kit, &preset);
        let ts = ThreeState::of(&s.cell, &s.cell.inputs(&s.ports)).unwrap();
        let root = std::env::temp_dir().join(format!("ovnix-three-state-{}-{}", tag, std::process::id()));
        let runner = Runner::new(&root, Models::Kit { kit, preset });
        (s, ts, runner, root)
    }

    fn names(list: &str) -> Vec<String> { list.split_whitespace().map(|s| s.to_string()).collect() }

    fn has(deck: &str, line: &str) -> bool { deck.lines().any(|l| l.trim() == line) }

    // ------------------------------------------------------------ Enable pin

    #[test]
    fn enable_pin_from_the_kit_cell() {
        let ebufn = CellSpec::by_name("sg13g2_ebufn_2").unwrap();
        let ts = ThreeState::of(&ebufn, &names("A TE_B")).unwrap();
        assert_eq!((ts.pin.as_str(), ts.off), ("TE_B", true));
        assert_eq!(ts.high, vec![vec![("A".to_string(), true)]]);
        assert_eq!(ts.low, vec![vec![("A".to_string(), false)]]);
        assert_eq!((ts.enable_sense(), ts.disable_sense()), (Sense::Negative, Sense::Positive));
        assert_eq!((ts.enable_edge(), ts.disable_edge()), (Edge::Fall, Edge::Rise));

        // An enable that opens the output at its low level
        let high_enable = CellSpec { name: "c", output: "Z", function: "A", three_state: Some("!E"), storage: None, others: &[] };
        let ts = ThreeState::of(&high_enable, &names("A E")).unwrap();
        assert_eq!((ts.off, ts.enable_sense(), ts.disable_edge()), (false, Sense::Positive, Edge::Fall));

        let nand3 = CellSpec::by_name("sg13g2_nand3_1").unwrap();
        assert!(ThreeState::of(&nand3, &names("A B C")).unwrap_err().contains("not three-state"));
        let two = CellSpec { name: "c", output: "Z", function: "A", three_state: Some("E1|E2"), storage: None, others: &[] };
        assert!(ThreeState::of(&two, &names("A E1 E2")).unwrap_err().contains("E1, E2"));
        let none = CellSpec { name: "c", output: "Z", function: "A", three_state: Some("0"), storage: None, others: &[] };
        assert!(ThreeState::of(&none, &names("A E")).unwrap_err().contains("0 inputs"));
        let stuck = CellSpec { name: "c", output: "Z", function: "E", three_state: Some("!E"), storage: None, others: &[] };
        assert!(ThreeState::of(&stuck, &names("A E")).unwrap_err().contains("never drives"));
    }

    // ------------------------------------------------------------ Decks

    #[test]
    fn enable_deck_starts_from_a_driven_history() {
        let (s, ts, _, _) = setup("enable-deck");
        let points = [(18.6, 1.0), (2507.4, 300.0)];
        let rise = enable_deck(&s, "* models", &ts, Edge::Rise, &points).unwrap();
        assert!(has(&rise, "X0 y0 vdd en vdd 0 sg13g2_ebufn_2"), "{rise}");
        assert!(!rise.contains(".ic"));
        assert!(has(&rise, "B0 y0 0 i=v(pull)*(v(y0)-0.000000000e0)"), "{rise}");
        assert!(has(&rise, "Ven  en   0 pwl(0 0.000000000e0 1e-12 0.000000000e0)"), "{rise}");
        assert!(has(&rise, "meas tran delay0 trig v(en) val=5.400000000e-1 fall=1 td=$&quiet targ v(y0) val=5.400000000e-1 rise=1 td=$&quiet"), "{rise}");
        assert!(has(&rise, "meas tran slew0 trig v(y0) val=2.160000000e-1 rise=1 td=$&quiet targ v(y0) val=8.640000000e-1 rise=1 td=$&quiet"), "{rise}");
        assert!(!rise.contains("X1 "));

        // Pull of 8 RC at 1 kOhm: 500 ps at 1 fF, 2560 ps at 300 fF
        assert!(has(&rise, "compose pt_release values 6.000000000e-10 2.660000000e-9"), "{rise}");
        assert!(has(&rise, "compose pt_start   values 8.000000000e-10 2.860000000e-9"), "{rise}");

        let fall = enable_deck(&s, "* models", &ts, Edge::Fall, &points).unwrap();
        assert!(has(&fall, "X0 y0 0 en vdd 0 sg13g2_ebufn_2"), "{fall}");
        assert!(has(&fall, "B0 y0 0 i=v(pull)*(v(y0)-1.080000000e0)"), "{fall}");
        assert!(has(&fall, "meas tran delay0 trig v(en) val=5.400000000e-1 fall=1 td=$&quiet targ v(y0) val=5.400000000e-1 fall=1 td=$&quiet"), "{fall}");
    }

    #[test]
    fn disable_deck_pulls_to_the_other_rail() {
        let (s, ts, _, _) = setup("disable-deck");
        let points = [(18.6, 1.0), (2507.4, 300.0)];
        let rise = disable_deck(&s, "* models", &ts, Edge::Rise, &points).unwrap();
        for line in [
            "Ven en  0 pwl(0 0.000000000e0 1e-12 0.000000000e0 2e-12 1.080000000e0)",
            "Xd0 z0 0 en vdd 0 sg13g2_ebufn_2",
            "Vp0 y0 z0 0",
            "R0  y0 vdd 5.000000000e4",
            "Xo0 o0 0 vdd vdd 0 sg13g2_ebufn_2",
            "Eo0 o0 0 y0 0 1",
            "Xf0 f0 0 en vdd 0 sg13g2_ebufn_2",
            "Vf0 f0 0 0",
            "let drive0 = 1*(i(vp0) + i(eo0) + i(vf0))",
            "let release0 = 1.000000000e-1*driven0",
            "meas tran delay0 trig v(en) val=5.400000000e-1 rise=1 targ drive0 val=$&release0 fall=last",
            "meas tran slew0 trig drive0 val=$&upper0 fall=last targ drive0 val=$&lower0 fall=last",
        ] {
            assert!(has(&rise, line), "{line}\n{rise}");
        }

        let fall = disable_deck(&s, "* models", &ts, Edge::Fall, &points).unwrap();
        for line in ["Xd0 z0 vdd en vdd 0 sg13g2_ebufn_2", "R0  y0 0 5.000000000e4", "Xo0 o0 vdd vdd vdd 0 sg13g2_ebufn_2",
                     "Xf0 f0 vdd en vdd 0 sg13g2_ebufn_2", "Vf0 f0 vdd 0", "let drive0 = -1*(i(vp0) + i(eo0) + i(vf0))"] {
            assert!(has(&fall, line), "{line}\n{fall}");
        }
        // Stop and step follow the ramp and the driven level's stage, not the load
        assert!(has(&rise, &format!("compose pt_stop values {} {}",
            spice_num(s_from_ps(10.0 + 31.0 + 400.0)), spice_num(s_from_ps(10.0 + 4179.0 + 400.0)))), "{rise}");
        assert!(has(&rise, &format!("compose pt_step values {} {}",
            spice_num(s_from_ps(31.0 / 200.0)), spice_num(s_from_ps(2.71 * 20.0 / 50.0)))), "{rise}");
        assert!(has(&fall, &format!("compose pt_step values {} {}",
            spice_num(s_from_ps(31.0 / 200.0)), spice_num(s_from_ps(3.85 * 20.0 / 50.0)))), "{fall}");
        assert!(disable_deck(&s, "", &ts, Edge::Rise, &points[..1]).is_err());

        let comment = disable_comment(&s.thresholds, &ts);
        assert!(comment.starts_with("/*\n") && comment.ends_with("*/\n"));
        for part in ["50 kOhm", "TE_B pin's 50 % crossing", "10 % of its driven value", "falls from 80 % to 20 % of", "cell_rise (0 to Z)", "cell_fall (1 to Z)"] {
            assert!(comment.split_whitespace().collect::<Vec<_>>().join(" ").contains(part), "{part}\n{comment}");
        }
        assert!(comment.lines().all(|l| l.len() <= 76), "{comment}");
    }

    #[test]
    fn zcap_deck_swings_at_three_biases() {
        let (s, ts, _, _) = setup("zcap-deck");
        let deck = zcap_deck(&s, "* models", &ts).unwrap();
        let labels: Vec<(String, f64)> = zcap_probes(&s, &ts).into_iter().map(|p| (p.state, p.bias)).collect();
        assert_eq!(labels.len(), 6);
        assert_eq!(labels[0].0, "A=0 TE_B=1");
        assert_eq!(labels[5].0, "A=1 TE_B=1");
        assert!(has(&deck, "Xz0 z0 0 vdd vdd 0 sg13g2_ebufn_2"), "{deck}");
        assert!(has(&deck, "Xz5 z5 vdd vdd vdd 0 sg13g2_ebufn_2"), "{deck}");
        // The lowest swing starts at VSS, the highest ends at VDD
        let pwl = |k: usize| deck.lines().find(|l| l.starts_with(&format!("Vz{k} "))).unwrap().to_string();
        assert!(pwl(0).contains("pwl(0.000000000e0 0.000000000e0 ") && pwl(0).contains(" 1.080000000e-1 "), "{}", pwl(0));
        assert!(pwl(1).contains(" 4.860000000e-1 ") && pwl(1).contains(" 5.940000000e-1 "), "{}", pwl(1));
        assert!(pwl(2).contains(" 9.720000000e-1 ") && pwl(2).contains(" 1.080000000e0 "), "{}", pwl(2));
        assert_eq!(deck.matches("echo \"OVX zcap k=").count(), 6);

        // Full swing: Z on the ramp, the driver off, no load
        let deck = swing_deck(&s, "* models", &ts).unwrap();
        assert!(has(&deck, "Xp0 p0 0 vdd vdd 0 sg13g2_ebufn_2"), "{deck}");
        assert!(has(&deck, "Xp1 p1 vdd vdd vdd 0 sg13g2_ebufn_2"), "{deck}");
        assert!(!deck.contains("Cp0") && !deck.contains("Xp2"), "{deck}");
    }

    // The Liberty takes the largest full-swing value of each edge, whichever
    // state holds it, and never a row at a bias.
    #[test]
    fn open_capacitance_largest_full_swing() {
        let row = |state: &str, bias_v: Option<f64>, rise_ff: f64, fall_ff: f64| ZCap { state: state.into(), bias_v, rise_ff, fall_ff };
        let biased = row("A=1 TE_B=1", Some(0.054), 7.2, 7.3);
        for (first, second) in [((4.1, 4.8), (5.3, 4.2)), ((5.3, 4.2), (4.1, 4.8))] {
            let rows = [row("A=0 TE_B=1", None, first.0, first.1), biased.clone(), row("A=1 TE_B=1", None, second.0, second.1)];
            assert_eq!(open_capacitance(&rows).unwrap(), (5.3, 4.8));
        }
        assert!(open_capacitance(&[biased]).unwrap_err().contains("no full-swing"));
        assert!(open_capacitance(&[]).is_err());
        let lines = zcap_lines("hot-slow", "sg13g2_ebufn_2", "Z", &[row("A=0 TE_B=1", None, 4.1, 4.2)]);
        assert_eq!(lines, "hot-slow,sg13g2_ebufn_2,Z,A=0 TE_B=1,,4.100000,4.200000\n");
    }

    // ------------------------------------------------------------ Records

    #[test]
    fn missing_or_empty_measurement_fails() {
        let (s, ts, _, _) = setup("records");
        let parse = |log: &str| Records::parse(std::path::Path::new("t.sp"), log);

        // Enable
        let good = "OVX point k=0 level0=1e-6 delay0=4.4e-11 slew0=2.9e-11\nOVX point k=1 level0=0 delay0=1.4e-9 slew0=1.9e-9\n";
        let v = enable_values(&s, &parse(good), &ts, Edge::Rise, 2).unwrap();
        assert!((v[0].delay - 44.0).abs() < 1e-9 && (v[1].slew - 1900.0).abs() < 1e-6, "{v:?}");
        for bad in [
            "OVX point k=0 level0=0 delay0= slew0=2.9e-11\n",
            "OVX point k=0 level0=0 slew0=2.9e-11\n",
            "OVX point k=0 level0=0.54 delay0=4.4e-11 slew0=2.9e-11\n",
            "OVX point k=0 level0=0 delay0=4.4e-11 slew0=-1e-12\n",
            "OVX point k=1 level0=0 delay0=4.4e-11 slew0=2.9e-11\n",
        ] {
            assert!(enable_values(&s, &parse(bad), &ts, Edge::Rise, 1).is_err(), "{bad}");
        }
        assert!(enable_values(&s, &parse(good), &ts, Edge::Rise, 3).is_err());
        // A fall starts at VDD
        assert!(enable_values(&s, &parse(good), &ts, Edge::Fall, 2).is_err());

        // Disable: 1.08 V over 50 kOhm is 21.6 µA at most
        let good = "OVX point k=0 driven0=2.09e-5 after0=-2e-8 delay0=5.87e-11 slew0=1.7e-11\nOVX point k=1 driven0=2.09e-5 after0=1e-9 delay0=6e-11 slew0=1.8e-11\n";
        let v = disable_values(&s, &parse(good), &ts, Edge::Rise, 2).unwrap();
        assert!((v[0].delay - 58.7).abs() < 1e-9 && (v[1].slew - 18.0).abs() < 1e-9, "{v:?}");
        for bad in [
            "OVX point k=0 driven0=2.09e-5 after0=0 delay0= slew0=1.7e-11\n",
            "OVX point k=0 driven0=2.09e-5 after0=0 slew0=1.7e-11\n",
            "OVX point k=0 driven0=2.09e-5 delay0=5.87e-11 slew0=1.7e-11\n",
            "OVX point k=0 driven0=1e-9 after0=0 delay0=5.87e-11 slew0=1.7e-11\n",
            "OVX point k=0 driven0=4e-5 after0=0 delay0=5.87e-11 slew0=1.7e-11\n",
            "OVX point k=0 driven0=2.09e-5 after0=-1.7e-6 delay0=5.87e-11 slew0=1.7e-11\n",
            "OVX point k=0 driven0=2.09e-5 after0=0 delay0=5.87e-11 slew0=0\n",
        ] {
            assert!(disable_values(&s, &parse(bad), &ts, Edge::Rise, 1).is_err(), "{bad}");
        }

        // Open output capacitance: 5.5e-16 C over the 0.108 V swing is 5.09 fF
        let row = |k: usize, qup: &str| format!("OVX zcap k={k} ilo=1e-10 ihi=1e-10 iend=1e-10 qup={qup} qdn=5.5e-16\n");
        let good: String = (0..6).map(|k| row(k, "-5.5e-16")).collect();
        let rows = zcap_values(&s, &parse(&good), &ts).unwrap();
        let expect = (5.5e-16 + 1e-10 * (166.666666667e-12 + 2e-9)) / 0.108 * 1e15;
        assert!((rows[0].rise_ff - expect).abs() < 1e-6, "{rows:?}");
        assert!((rows[0].fall_ff - (5.5e-16 - 1e-10 * (166.666666667e-12 + 2e-9)) / 0.108 * 1e15).abs() < 1e-6, "{rows:?}");
        assert_eq!(rows[3].state, "A=1 TE_B=1");
        assert!((rows[3].bias_v.unwrap() - 0.054).abs() < 1e-12);
        let empty: String = (0..6).map(|k| if k == 2 { row(k, "") } else { row(k, "-5.5e-16") }).collect();
        assert!(zcap_values(&s, &parse(&empty), &ts).unwrap_err().contains("empty"));
        let negative: String = (0..6).map(|k| if k == 4 { row(k, "5.5e-16") } else { row(k, "-5.5e-16") }).collect();
        assert!(zcap_values(&s, &parse(&negative), &ts).unwrap_err().contains("not positive"));
        assert!(zcap_values(&s, &parse(&good[..good.len() / 2]), &ts).is_err());
        let lines = zcap_lines("hot-slow", "sg13g2_ebufn_2", "Z", &rows[..1]);
        assert_eq!(lines.split(',').count(), crate::nldm::PINCAP_HEADER.split(',').count());
    }

    // ------------------------------------------------------------ Second simulations

    // The disable delay at 300 fF against the same edge with Z held still
    // by 1 nF, where Z's own capacitance draws no current and the current
    // into Z less that of a copy whose Z is held at the driven rail is the
    // driver's. At this slew the two edges stand a factor of 4 apart, so
    // that a swapped edge fails as a factor of 2 does. At 1 fF Z moves while
    // the driver lets go, and the check that the released driver conducts
    // nothing holds the open copy to its task.
    #[test]
    fn disable_delay_against_frozen_output() {
        let (s, ts, runner, root) = setup("disable");
        let points = [(18.6, 1.0), (18.6, 300.0)];
        let rise = disable_session(&s, &runner, "test", &ts, Edge::Rise, &points, &|_| {}, 0).unwrap();
        let fall = disable_session(&s, &runner, "test", &ts, Edge::Fall, &points, &|_| {}, 0).unwrap();

        // Hand-written deck: 18.6 ps over the kit's 20 % to 80 % is a 31 ps ramp
        let deck = format!("* frozen output\n{}Vdd vdd 0 1.08\nVen en 0 pwl(0 0 10p 0 41p 1.08)\n\
            X0 z0 0 en vdd 0 sg13g2_ebufn_2\nVp0 y0 z0 0\nR0 y0 vdd 50k\nC0 y0 0 1n\n\
            Xf0 f0 0 en vdd 0 sg13g2_ebufn_2\nVf0 f0 0 0\n\
            X1 z1 vdd en vdd 0 sg13g2_ebufn_2\nVp1 y1 z1 0\nR1 y1 0 50k\nC1 y1 0 1n\n\
            Xf1 f1 vdd en vdd 0 sg13g2_ebufn_2\nVf1 f1 vdd 0\n\
            .control\nset num_threads=1\ntran 0.02p 400p 0 0.02p\n\
            let d0 = i(vp0) + i(vf0)\nlet d1 = -i(vp1) - i(vf1)\n\
            meas tran i0 find d0 at=10p\nmeas tran i1 find d1 at=10p\n\
            let r0 = 0.1*i0\nlet r1 = 0.1*i1\n\
            meas tran t0 trig v(en) val=0.54 rise=1 targ d0 val=$&r0 fall=last\n\
            meas tran t1 trig v(en) val=0.54 rise=1 targ d1 val=$&r1 fall=last\n\
            echo \"OVX frozen t0=$&t0 t1=$&t1\"\necho \"OVX done\"\n.endc\n.end\n", runner.models.header(&[s.cell.name]).unwrap());
        let records = runner.run("test", "frozen", &deck, &|_| {}).unwrap();
        let frozen = records.values(records.all("frozen").next().unwrap(), &["t0", "t1"]).unwrap();
        let (frozen_rise, frozen_fall) = (ps_from_s(frozen[0]), ps_from_s(frozen[1]));

        for (value, reference, what) in [(rise[1], frozen_rise, "0 to Z"), (fall[1], frozen_fall, "1 to Z")] {
            assert!((value.delay / reference - 1.0).abs() < 0.01, "{what} at 300 fF: session {} ps, frozen output {} ps", value.delay, reference);
        }
        assert!((rise[1].delay / frozen_fall - 1.0).abs() > 0.5 && (fall[1].delay / frozen_rise - 1.0).abs() > 0.5,
            "edges too close to tell apart: {frozen_rise} ps, {frozen_fall} ps");
        assert!(rise[0].delay > 0.0 && fall[0].delay > 0.0, "{rise:?} {fall:?}");
        let _ = std::fs::remove_dir_all(&root);
    }

    // Charge over swing against the mean of 10 MHz .ac points over the same
    // swing, by Simpson's rule on five biases. A slip of a factor of 2 or of
    // the swing falls far outside the 1 %.
    #[test]
    fn z_capacitance_against_ac_points() {
        let (s, ts, runner, root) = setup("zcap");
        let header = runner.models.header(&[s.cell.name]).unwrap();
        let records = runner.run("test", "zcap", &zcap_deck(&s, &header, &ts).unwrap(), &|_| {}).unwrap();
        let rows = zcap_values(&s, &records, &ts).unwrap();
        let probes = zcap_probes(&s, &ts);

        let mut lines = Vec::new();
        for (k, probe) in probes.iter().enumerate() {
            lines.push(s.instance(&format!("X{k}"), &format!("z{k}"), "TE_B", "vdd", &probe.side).unwrap());
            lines.push(format!("V{k} z{k} 0 dc {} ac 1", probe.bias));
        }
        let mut control = String::new();
        for (j, step) in [-0.054, -0.027, 0.0, 0.027, 0.054].iter().enumerate() {
            for (k, probe) in probes.iter().enumerate() {
                control += &format!("alter @v{k}[dc] = {}\n", probe.bias + step);
            }
            control += "ac lin 1 1e7 1e7\n";
            for k in 0..probes.len() {
                control += &format!("let c{k} = -imag(i(v{k}))/(2*pi*1e7)\necho \"OVX ac j={j} k={k} c=$&c{k}\"\n");
            }
            control += "destroy all\n";
        }
        let deck = format!("* open output at 10 MHz\n{}Vdd vdd 0 1.08\n{}\n.control\nset num_threads=1\n{}echo \"OVX done\"\n.endc\n.end\n",
            runner.models.header(&[s.cell.name]).unwrap(), lines.join("\n"), control);
        let records = runner.run("test", "ac", &deck, &|_| {}).unwrap();
        let found: Vec<_> = records.all("ac").collect();
        assert_eq!(found.len(), 5 * rows.len());
        for (k, row) in rows.iter().enumerate() {
            let c: Vec<f64> = (0..5).map(|j| ff_from_f(records.values(found[j * rows.len() + k], &["c"]).unwrap()[0])).collect();
            let mean = (c[0] + 4.0 * c[1] + 2.0 * c[2] + 4.0 * c[3] + c[4]) / 12.0;
            for charge in [row.rise_ff, row.fall_ff] {
                assert!((charge / mean - 1.0).abs() < 0.01, "{} about {:?} V: charge over swing {} fF, ac {:?} fF", row.state, row.bias_v, charge, c);
            }
        }
        let _ = std::fs::remove_dir_all(&root);
    }

    // The full-swing rows against a hand-written deck of the same swing.
    // The data states stand apart by a fifth and A=1's edges by a tenth, so
    // that a swapped state or edge falls outside the 2 %, as a factor of 2
    // does. The fall must follow the rise and its hold: an inner net of the
    // stack keeps charge from the rise for longer, and at A=0 a fall from
    // the operating point at VDD reads 4.57 fF against 4.12 fF.
    #[test]
    fn z_swing_against_hand_deck() {
        let (s, ts, runner, root) = setup("zswing");
        let header = runner.models.header(&[s.cell.name]).unwrap();
        let all = z_capacitance(&s, &runner, "test", &ts, &|_| {}).unwrap();
        let rows: Vec<&ZCap> = all.iter().filter(|row| row.bias_v.is_none()).collect();
        let labels: Vec<&str> = rows.iter().map(|row| row.state.as_str()).collect();
        assert_eq!((all.len(), labels), (8, vec!["A=0 TE_B=1", "A=1 TE_B=1"]));

        // 100 ps over the kit's 20 % to 80 % is a 166.667 ps ramp, and the
        // hold is 5 (3.85 kOhm) (1 fF + 20 fF) + 200 ps = 604.25 ps
        let wave = "pwl(0 0 10p 0 176.667p 1.08 780.917p 1.08 947.583p 0)";
        let deck = format!("* open output, full swing\n{header}Vdd vdd 0 1.08\n\
            X0 z0 0 vdd vdd 0 sg13g2_ebufn_2\nV0 z0 0 {wave}\n\
            X1 z1 vdd vdd vdd 0 sg13g2_ebufn_2\nV1 z1 0 {wave}\n\
            .control\nset num_threads=1\ntran 0.1p 1600p 0 0.1p\n\
            meas tran r0 integ i(v0) from=10p to=176.667p\nmeas tran f0 integ i(v0) from=780.917p to=947.583p\n\
            meas tran r1 integ i(v1) from=10p to=176.667p\nmeas tran f1 integ i(v1) from=780.917p to=947.583p\n\
            echo \"OVX swing r0=$&r0 f0=$&f0 r1=$&r1 f1=$&f1\"\necho \"OVX done\"\n.endc\n.end\n");
        let records = runner.run("test", "hand", &deck, &|_| {}).unwrap();
        let q = records.values(records.all("swing").next().unwrap(), &["r0", "f0", "r1", "f1"]).unwrap();
        let hand = [(ff_from_f(-q[0] / 1.08), ff_from_f(q[1] / 1.08)), (ff_from_f(-q[2] / 1.08), ff_from_f(q[3] / 1.08))];
        let said = format!("rows {rows:?}, hand deck {hand:?} fF");
        eprintln!("{said}");
        for (row, (rise, fall)) in rows.iter().zip(hand) {
            assert!((row.rise_ff / rise - 1.0).abs() < 0.02 && (row.fall_ff / fall - 1.0).abs() < 0.02, "{said}");
        }
        assert!(hand[1].0 / hand[0].0 > 1.2 && hand[1].0 / hand[1].1 > 1.08, "{said}");
        let _ = std::fs::remove_dir_all(&root);
    }

    // Enable and disable sessions at typical, at the slowest slew and
    // lightest load and at a point between grid points, against a fine
    // step. Chord resistances of holding.csv at typical, held high and low.
    #[test]
    fn slow_ramp_enable_and_disable_against_fine_step() {
        let kit = Kit::open(crate::kit::KIT).expect("kit");
        let preset = Preset::by_name("typical").unwrap();
        let mut s = stimulus(&kit, &preset);
        s.r_stop_kohm = [2.503773, 1.652567];
        let ts = ThreeState::of(&s.cell, &s.cell.inputs(&s.ports)).unwrap();
        let root = std::env::temp_dir().join(format!("ovnix-three-state-slow-{}", std::process::id()));
        let runner = Runner::new(&root, Models::Kit { kit, preset });
        let header = runner.models.header(&[s.cell.name]).unwrap();
        let points = [(2507.4, 1.0), (1885.2, 12.2)];

        let mut cases = Vec::new();
        for edge in Edge::BOTH {
            cases.push(("enable", edge, enable_deck(&s, &header, &ts, edge, &points).unwrap()));
            cases.push(("disable", edge, disable_deck(&s, &header, &ts, edge, &points).unwrap()));
        }
        // Each rayon worker runs in a folder of its own.
        use rayon::prelude::*;
        let misses: Vec<String> = cases.par_iter().flat_map(|(role, edge, deck)| {
            let values = |tag: &str, deck: &str| {
                let records = runner.run("test", &format!("{role}-{edge}-{tag}"), deck, &|_| {}).unwrap();
                if *role == "enable" { enable_values(&s, &records, &ts, *edge, 2).unwrap() }
                else { disable_values(&s, &records, &ts, *edge, 2).unwrap() }
            };
            let rule = values("rule", deck);
            let fine = values("fine", &with_steps(deck, &[FINE_STEP_PS; 2]));
            fine_step_misses(&format!("{role} {edge}"), &points, &rule, &fine)
        }).collect();
        assert!(misses.is_empty(), "{}", misses.join("\n"));
        let _ = std::fs::remove_dir_all(&root);
    }

    // The data arc A to Z enabled is an ordinary arc session with TE_B = 0.
    // The ranges stand about a factor of 1.5 either side of the expected
    // delay and slew.
    #[test]
    fn data_arc_runs_enabled() {
        let (s, _, runner, root) = setup("data");
        let arc = super::super::arcs::Arc { pin: "A".into(), sense: Sense::Positive, when: None, sides: vec![vec![("TE_B".into(), false)]], role: super::super::arcs::Role::Logic };
        let points = [(18.6, 1.0), (96.6, 23.4)];
        let rise = s.run_arc(&runner, "test", &arc, Edge::Rise, &points, &|_| {}, 0).unwrap();
        let fall = s.run_arc(&runner, "test", &arc, Edge::Fall, &points, &|_| {}, 0).unwrap();
        for (v, low, high) in [(rise[1].delay, 152.0, 342.0), (rise[1].slew, 112.0, 251.0),
                               (fall[1].delay, 138.0, 311.0), (fall[1].slew,  82.0, 185.0)] {
            assert!(v > low && v < high, "{v} ps: rise {rise:?}, fall {fall:?}");
        }
        let _ = std::fs::remove_dir_all(&root);
    }
}
