use crate::design::Design;

pub const BOLTZMANN: f64 = 1.380649e-23;

// Netlister's contacted diffusion (m)
const DIFFUSION_EXTENSION: f64 = crate::netlist::DIFFUSION_LENGTH * 1e-6;

// Fit length for beta and gate C (m)
const FIT_LENGTH: f64 = crate::fit::deck::LENGTH * 1e-6;

// Switched capacitance of one flip-flop of the ripple counter on PH0. No counter is
// drawn yet, so this stands for a small kit-style DFF toggling its clock and output.
pub const COUNTER_BIT_CAPACITANCE: f64 = 10e-15;
pub const COUNTER_BITS: u32 = 8;

// Points of the averaged resistance
const SWING_STEPS: usize = 64;

// DEVICE PARAMETERS
/// One device kind at one point, as the fit gives it. Magnitudes for the pfet.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub beta: f64,         // S per m of width per V^exponent
    pub exponent: f64,     // velocity-saturation exponent a
    pub vt0: f64,          // V at V_SB = 0
    pub gamma: f64,        // V^0.5
    pub phi: f64,          // V
    pub cgate: f64,        // F per m of width
    pub coverlap: f64,     // F per m of width, one side
    pub cj_area: f64,      // F per m2
    pub cj_perimeter: f64, // F per m
    pub avt: f64,          // V m
    pub abeta: f64,        // m
    pub slope: f64,        // weak-inversion slope factor n, 0 for a hard threshold
    pub thermal: f64,      // kT/q, V
}

impl Device {
    /// Threshold with body effect, V_t(V_SB)
    pub fn vt(&self, vsb: f64) -> f64 {
        let vsb = vsb.max(-0.5 * self.phi);
        self.vt0 + self.gamma * ((self.phi + vsb).sqrt() - self.phi.sqrt())
    }

    /// Channel conductance beta W (V_GS - V_t)^a. With a slope factor the overdrive
    /// is smoothed as 2 n U_T ln(1 + exp(V_ov / 2 n U_T)), which carries the power law
    /// into weak inversion, where the tune nfet sits at TUNE = 0.8 V.
    pub fn conductance(&self, width: f64, overdrive: f64) -> f64 {
        let overdrive = if self.slope > 0.0 {
            let scale = 2.0 * self.slope * self.thermal;
            let x = overdrive / scale;
            scale * if x > 30.0 { x } else { x.exp().ln_1p() }
        } else {
            overdrive
        };
        if overdrive <= 0.0 {
            return 0.0;
        }
        self.beta * width * overdrive.powf(self.exponent)
    }

    /// Coefficient of the input ramp in the delay of an inverter whose input device
    /// is this one, 1/2 - (1 - v_T)/(1 + a) with v_T = V_t/VDD, from the alpha-power
    /// inverter delay of Sakurai and Newton ("Alpha-power law MOSFET model and its
    /// applications to CMOS inverter delay and other formulas", Section III)
    pub fn ramp_coefficient(&self, vdd: f64) -> f64 {
        (0.5 - (1.0 - self.vt(0.0) / vdd) / (1.0 + self.exponent)).max(0.0)
    }

    /// Drain junction of an unshared contacted diffusion
    pub fn junction(&self, width: f64) -> f64 {
        self.cj_area * width * DIFFUSION_EXTENSION
            + self.cj_perimeter * 2.0 * (width + DIFFUSION_EXTENSION)
    }
}

/// Everything the model needs at one corner, supply and temperature
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub vdd: f64,
    pub temp_c: f64,
    pub nfet: Device,
    pub pfet: Device,
    pub latch_n: f64, // ohm, opposing a rising output (Reqn)
    pub latch_p: f64, // ohm, opposing a falling output (Reqp)
    pub latch_width: LatchWidth,
}

/// Latch widths at which latch_n and latch_p were fitted, so that a resized latch
/// can be scaled from them
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LatchWidth {
    pub n: f64, // m, opposing a rising output
    pub p: f64, // m, opposing a falling output
}

// SIZES
/// Device sizes in metres, taken from the design file
#[derive(Debug, Clone, PartialEq)]
pub struct Sizes {
    pub input_p: f64,
    pub enable_p: f64,
    pub input_n: f64,
    pub enable_n: f64,
    pub tune_n: f64,
    pub tune_p: f64,
    pub tune_floor_n: f64,
    pub nand_data_p: f64,
    pub nand_reset_p: f64,
    pub nand_data_n: f64,
    pub nand_reset_n: f64,
    pub latch_inv_p: f64,
    pub latch_inv_n: f64,
    pub length: f64,       // tune element and clocked inverter
    pub floor_length: f64, // the tune element's always-on nfet
    pub gate_lengths: GateLengths,
    pub stages: u32,
    pub wire: f64,       // F per phase, wiring and the mean load outside the ring
    pub inner_wire: f64, // F per inverter output
    pub spread: Spread,
}

/// Lengths of the devices whose gates load a phase node, in metres. The fitted gate
/// capacitance is per width at the fit's length and scales with length.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct GateLengths {
    pub input_p: f64,
    pub input_n: f64,
    pub nand_data_p: f64,
    pub nand_data_n: f64,
    pub latch_inv_p: f64,
    pub latch_inv_n: f64,
}

impl GateLengths {
    pub fn uniform(length: f64) -> GateLengths {
        GateLengths {
            input_p: length,
            input_n: length,
            nand_data_p: length,
            nand_data_n: length,
            latch_inv_p: length,
            latch_inv_n: length,
        }
    }
}

/// Threshold offsets (V) and conductance factors of the devices of one half cell, for
/// mismatch. Zero offsets and unit factors are the nominal cell.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spread {
    pub vt: [f64; 7],
    pub beta: [f64; 7],
}

impl Default for Spread {
    fn default() -> Spread {
        Spread {
            vt: [0.0; 7],
            beta: [1.0; 7],
        }
    }
}

/// Devices of a half cell, in the order of the Spread arrays
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Part {
    TuneN,
    TuneP,
    InputN,
    EnableN,
    InputP,
    EnableP,
    TuneFloorN,
}

pub const PARTS: [Part; 7] = [
    Part::TuneN,
    Part::TuneP,
    Part::InputN,
    Part::EnableN,
    Part::InputP,
    Part::EnableP,
    Part::TuneFloorN,
];

/// Load outside the ring averaged over the phases, in fF. Every phase carries one
/// edge of each half period, so the ring sees the mean.
pub fn mean_load(design: &Design) -> f64 {
    let phases = 2.0 * design.stages as f64;
    (design.load.ph0_ff + (phases - 1.0) * design.load.phase_ff) / phases
}

impl Sizes {
    pub fn from_design(design: &Design) -> Sizes {
        let w = |name: &str| design.device(name).w * 1e-6 * design.device(name).m as f64;
        Sizes {
            input_p: w("input_p"),
            enable_p: w("enable_p"),
            input_n: w("input_n"),
            enable_n: w("enable_n"),
            tune_n: w("tune_n"),
            tune_p: w("tune_p"),
            tune_floor_n: w("tune_floor_n"),
            nand_data_p: w("nand_data_p"),
            nand_reset_p: w("nand_reset_p"),
            nand_data_n: w("nand_data_n"),
            nand_reset_n: w("nand_reset_n"),
            latch_inv_p: w("latch_inv_p"),
            latch_inv_n: w("latch_inv_n"),
            length: design.device("tune_n").l * 1e-6,
            floor_length: design.device("tune_floor_n").l * 1e-6,
            gate_lengths: GateLengths {
                input_p: design.device("input_p").l * 1e-6,
                input_n: design.device("input_n").l * 1e-6,
                nand_data_p: design.device("nand_data_p").l * 1e-6,
                nand_data_n: design.device("nand_data_n").l * 1e-6,
                latch_inv_p: design.device("latch_inv_p").l * 1e-6,
                latch_inv_n: design.device("latch_inv_n").l * 1e-6,
            },
            stages: design.stages,
            wire: (design.allowance.phase_ff + mean_load(design)) * 1e-15,
            inner_wire: design.allowance.inverter_ff * 1e-15,
            spread: Spread::default(),
        }
    }

    pub fn width(&self, part: Part) -> f64 {
        match part {
            Part::TuneN => self.tune_n,
            Part::TuneP => self.tune_p,
            Part::InputN => self.input_n,
            Part::EnableN => self.enable_n,
            Part::InputP => self.input_p,
            Part::EnableP => self.enable_p,
            Part::TuneFloorN => self.tune_floor_n,
        }
    }

    /// Gate area, for the Pelgrom spread
    pub fn area(&self, part: Part) -> f64 {
        let length = match part {
            Part::TuneFloorN => self.floor_length,
            _ => self.length,
        };
        self.width(part) * length
    }

    /// Width of the floor nfet as a minimum-length device of the same current, since
    /// the fit gives beta per width at the minimum length
    pub fn floor_width(&self) -> f64 {
        self.tune_floor_n * FIT_LENGTH / self.floor_length
    }

    fn offset(&self, part: Part) -> f64 {
        self.spread.vt[part as usize]
    }

    fn factor(&self, part: Part) -> f64 {
        self.spread.beta[part as usize]
    }

    /// Effective latch widths against each edge, averaged over the OUTN (NAND) and
    /// OUTP (inverter) nodes. The NAND pull-down is two devices in series.
    pub fn latch_width(&self) -> LatchWidth {
        let nand_pulldown = 1.0 / (1.0 / self.nand_data_n + 1.0 / self.nand_reset_n);
        LatchWidth {
            n: 0.5 * (nand_pulldown + self.latch_inv_n),
            p: 0.5 * (self.nand_data_p + self.latch_inv_p),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

// TUNE ELEMENT
/// Eq. 6 for a falling output. The nfet's source is the inverter output near VSS and
/// the pfet's source is the cell output, with its body at VDD. The floor nfet, its
/// gate on VDD, is a third term of the tune nfet's form.
pub fn conductance_fall(point: &Point, sizes: &Sizes, tune: f64, output: f64) -> f64 {
    let n = &point.nfet;
    let p = &point.pfet;
    let tn = Part::TuneN;
    let tp = Part::TuneP;
    let floor = Part::TuneFloorN;
    sizes.factor(tn) * n.conductance(sizes.tune_n, tune - n.vt(0.0) - sizes.offset(tn))
        + sizes.factor(tp)
            * p.conductance(
                sizes.tune_p,
                output - p.vt(point.vdd - output) - sizes.offset(tp),
            )
        + sizes.factor(floor)
            * n.conductance(
                sizes.floor_width(),
                point.vdd - n.vt(0.0) - sizes.offset(floor),
            )
}

/// Eq. 6 for a rising output. The pfet's source is the inverter output near VDD and
/// the nfet's source is the cell output, with body effect.
pub fn conductance_rise(point: &Point, sizes: &Sizes, tune: f64, output: f64) -> f64 {
    let n = &point.nfet;
    let p = &point.pfet;
    let tn = Part::TuneN;
    let tp = Part::TuneP;
    let floor = Part::TuneFloorN;
    sizes.factor(tn)
        * n.conductance(
            sizes.tune_n,
            tune - output - n.vt(output) - sizes.offset(tn),
        )
        + sizes.factor(tp) * p.conductance(sizes.tune_p, point.vdd - p.vt(0.0) - sizes.offset(tp))
        + sizes.factor(floor)
            * n.conductance(
                sizes.floor_width(),
                point.vdd - output - n.vt(output) - sizes.offset(floor),
            )
}

/// Series resistance of the clocked inverter's two on devices for one edge
pub fn stack_resistance(point: &Point, sizes: &Sizes, edge: Edge) -> f64 {
    let (device, input, enable) = match edge {
        Edge::Fall => (&point.nfet, Part::InputN, Part::EnableN),
        Edge::Rise => (&point.pfet, Part::InputP, Part::EnableP),
    };
    let resistance = |part: Part| {
        let overdrive = point.vdd - device.vt(0.0) - sizes.offset(part);
        1.0 / (sizes.factor(part) * device.conductance(sizes.width(part), overdrive))
    };
    resistance(input) + resistance(enable)
}

/// R_V of Eqs. 23 to 25: 1/G of the tune element over the first half of the output
/// swing, plus the clocked inverter in series. The average is weighted as the node
/// charges, C dV R(V)/(VDD - V) rising and C dV R(V)/V falling, and divided by ln 2,
/// so that a constant R gives back R. Infinite when the tune element is off anywhere
/// in that half.
pub fn tune_resistance(point: &Point, sizes: &Sizes, tune: f64, edge: Edge) -> f64 {
    let half = 0.5 * point.vdd;
    let step = half / SWING_STEPS as f64;
    let mut sum = 0.0;
    for index in 0..SWING_STEPS {
        let travelled = (index as f64 + 0.5) * step;
        let (conductance, remaining) = tune_conductance(point, sizes, tune, edge, travelled);
        if conductance <= 0.0 {
            return f64::INFINITY;
        }
        sum += step / (conductance * remaining);
    }
    sum / std::f64::consts::LN_2 + stack_resistance(point, sizes, edge)
}

/// Eq. 6 once the output has travelled this far from its starting rail, with the
/// voltage still left across the half
fn tune_conductance(
    point: &Point,
    sizes: &Sizes,
    tune: f64,
    edge: Edge,
    travelled: f64,
) -> (f64, f64) {
    match edge {
        Edge::Fall => {
            let output = point.vdd - travelled;
            (conductance_fall(point, sizes, tune, output), output)
        }
        Edge::Rise => (
            conductance_rise(point, sizes, tune, travelled),
            point.vdd - travelled,
        ),
    }
}

/// Current that one half drives into its output once the output has travelled this
/// far from its starting rail, with the clocked inverter in series, no latch
pub fn drive_current(point: &Point, sizes: &Sizes, tune: f64, edge: Edge, travelled: f64) -> f64 {
    let (conductance, remaining) = tune_conductance(point, sizes, tune, edge, travelled);
    if conductance <= 0.0 {
        return 0.0;
    }
    remaining / (1.0 / conductance + stack_resistance(point, sizes, edge))
}

// CAPACITANCE
/// Eqs. 10 to 12: phase node capacitance, averaged over the OUTN and OUTP nodes. Gates
/// of the next cell's input devices and of the latch on this node, the tune element's
/// and latch's drains, overlap terms (doubled where the gate swings the other way) and
/// the wiring.
pub fn node_capacitance(point: &Point, sizes: &Sizes) -> f64 {
    let n = &point.nfet;
    let p = &point.pfet;
    let lengths = &sizes.gate_lengths;
    let gate =
        |device: &Device, width: f64, length: f64| device.cgate * width * length / FIT_LENGTH;
    let next_inputs =
        gate(n, sizes.input_n, lengths.input_n) + gate(p, sizes.input_p, lengths.input_p);
    let tune_drains = n.junction(sizes.tune_n)
        + p.junction(sizes.tune_p)
        + n.coverlap * sizes.tune_n
        + p.coverlap * sizes.tune_p
        + floor_side(point, sizes);

    let outn = next_inputs
        + tune_drains
        + gate(n, sizes.latch_inv_n, lengths.latch_inv_n)
        + gate(p, sizes.latch_inv_p, lengths.latch_inv_p)
        + p.junction(sizes.nand_data_p)
        + p.junction(sizes.nand_reset_p)
        + n.junction(sizes.nand_data_n)
        + 2.0 * p.coverlap * sizes.nand_data_p
        + p.coverlap * sizes.nand_reset_p
        + 2.0 * n.coverlap * sizes.nand_data_n;
    let outp = next_inputs
        + tune_drains
        + gate(n, sizes.nand_data_n, lengths.nand_data_n)
        + gate(p, sizes.nand_data_p, lengths.nand_data_p)
        + p.junction(sizes.latch_inv_p)
        + n.junction(sizes.latch_inv_n)
        + 2.0 * p.coverlap * sizes.latch_inv_p
        + 2.0 * n.coverlap * sizes.latch_inv_n;
    0.5 * (outn + outp) + sizes.wire
}

/// Inverter output node: the input devices' drains and the tune element's A side.
/// The input gates swing against this node, so their overlap counts twice.
pub fn internal_capacitance(point: &Point, sizes: &Sizes) -> f64 {
    let n = &point.nfet;
    let p = &point.pfet;
    sizes.inner_wire
        + n.junction(sizes.input_n)
        + p.junction(sizes.input_p)
        + n.junction(sizes.tune_n)
        + p.junction(sizes.tune_p)
        + 2.0 * (n.coverlap * sizes.input_n + p.coverlap * sizes.input_p)
        + n.coverlap * sizes.tune_n
        + p.coverlap * sizes.tune_p
        + floor_side(point, sizes)
}

/// What the floor nfet puts on each side of the tune element: its junction and
/// overlap, and half its channel, which its static gate holds on
fn floor_side(point: &Point, sizes: &Sizes) -> f64 {
    let n = &point.nfet;
    let width = sizes.tune_floor_n;
    if width == 0.0 {
        return 0.0;
    }
    n.junction(width) + n.coverlap * width + 0.5 * n.cgate * width * sizes.floor_length / FIT_LENGTH
}

// DELAY
/// Eqs. 23 to 25: the output heads for VDD R_eq/(R_V + R_eq) while the latch opposes
/// it, so one edge takes C_L (R_V || R_eq) ln(2 R_eq/(R_eq - R_V)). None when the
/// latch wins (R_eq <= R_V).
pub fn latch_delay(capacitance: f64, tune: f64, latch: f64) -> Option<f64> {
    if latch.is_nan() || latch <= tune || !tune.is_finite() {
        return None;
    }
    let parallel = tune * latch / (tune + latch);
    Some(capacitance * parallel * (2.0 * latch / (latch - tune)).ln())
}

/// Latch resistance opposing an edge, scaled from its fitted value by width
pub fn latch_resistance(point: &Point, sizes: &Sizes, edge: Edge) -> f64 {
    let now = sizes.latch_width();
    match edge {
        Edge::Rise => point.latch_n * point.latch_width.n / now.n,
        Edge::Fall => point.latch_p * point.latch_width.p / now.p,
    }
}

/// Elmore term of the inverter output node, charged through the clocked inverter
pub fn inner_delay(point: &Point, sizes: &Sizes, edge: Edge) -> f64 {
    std::f64::consts::LN_2
        * stack_resistance(point, sizes, edge)
        * internal_capacitance(point, sizes)
}

/// Ramp of the input of an edge, taken as the full swing of the other edge with no
/// latch: its 10 to 90 % time ln 9 C_L R_V over 0.8
pub fn input_ramp(point: &Point, sizes: &Sizes, tune: f64, edge: Edge) -> f64 {
    let other = match edge {
        Edge::Rise => Edge::Fall,
        Edge::Fall => Edge::Rise,
    };
    9.0_f64.ln() / 0.8 * node_capacitance(point, sizes) * tune_resistance(point, sizes, tune, other)
}

/// Both edges of one cell in the ring, each measured from its own input crossing.
///
/// The two halves of a cell push against the latch together. The half that gets past
/// its latch device first (the leader) crosses VDD/2 with the form of Eqs. 23 to 25.
/// Its crossing takes the gate drive away from the latch device that holds the other
/// half (the follower), which then finishes through R_V alone from wherever the fight
/// had left it, a time Delta later. The leader of the next cell is started by this
/// follower, so the follower's input led the leader's input by the same Delta, and in
/// the steady ring t_follower = t_leader + 2 Delta and T = 2 M (t_leader + Delta).
/// Each edge also waits for its inverter output node and for its input to pass the
/// input device's threshold. A cell only stops when neither half gets past its latch
/// device.
pub fn edge_delays(point: &Point, sizes: &Sizes, tune: f64) -> Option<(f64, f64)> {
    let capacitance = node_capacitance(point, sizes);
    let half = |edge: Edge| {
        let resistance = tune_resistance(point, sizes, tune, edge);
        let latch = latch_resistance(point, sizes, edge);
        let device = match edge {
            Edge::Fall => &point.nfet,
            Edge::Rise => &point.pfet,
        };
        let start = inner_delay(point, sizes, edge)
            + device.ramp_coefficient(point.vdd) * input_ramp(point, sizes, tune, edge);
        let opposed = latch_delay(capacitance, resistance, latch).map(|delay| start + delay);
        (resistance, latch, start, opposed)
    };
    let rise = half(Edge::Rise);
    let fall = half(Edge::Fall);
    let rise_leads = match (rise.3, fall.3) {
        (None, None) => return None,
        (Some(rise), Some(fall)) => rise <= fall,
        (rise, _) => rise.is_some(),
    };
    let (leader, follower) = if rise_leads {
        (rise, fall)
    } else {
        (fall, rise)
    };
    let lead = leader.3?;

    // Follower: fights from its own start until the leader crosses, heading for the
    // level where its drive and its latch device carry the same current, then runs
    // free to VDD/2 with the drive integrated over the rest of the swing. A follower
    // whose latch device cannot hold it crosses on its own, whichever comes first.
    let (resistance, latch, start, own) = follower;
    let edge = if rise_leads { Edge::Fall } else { Edge::Rise };
    let half_swing = 0.5 * point.vdd;
    let excess =
        |travelled: f64| drive_current(point, sizes, tune, edge, travelled) - travelled / latch;
    // The level is searched over the whole swing. A closed form past mid-swing would
    // not meet the searched level at mid-swing, and the period would jump there.
    let (mut low, mut high) = (0.0, point.vdd);
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        if excess(middle) > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let settled = low;
    let fight_tau = capacitance * resistance * latch / (resistance + latch);

    // Free run to VDD/2
    let step = half_swing / SWING_STEPS as f64;
    let mut remaining = vec![0.0; SWING_STEPS + 1];
    for index in (0..SWING_STEPS).rev() {
        let travelled = (index as f64 + 0.5) * step;
        let current = drive_current(point, sizes, tune, edge, travelled);
        remaining[index] = remaining[index + 1] + capacitance * step / current;
    }
    let free_time = |from: f64| {
        let position = (from / step).clamp(0.0, SWING_STEPS as f64);
        let index = (position as usize).min(SWING_STEPS - 1);
        let fraction = position - index as f64;
        remaining[index] + fraction * (remaining[index + 1] - remaining[index])
    };
    let completion = |delta: f64| {
        let fight = (delta + lead - start).max(0.0);
        let reached = settled * (1.0 - (-fight / fight_tau).exp());
        if reached >= half_swing {
            return 0.0;
        }
        free_time(reached)
    };

    // In the steady ring t_follower = t_leader + 2 Delta, so Delta is where
    // min(own crossing - t_leader - Delta, completion) meets Delta. Both fall as
    // Delta grows, so the crossing point is bracketed.
    let own = own.unwrap_or(f64::INFINITY) - lead;
    let next = |delta: f64| (own - delta).min(completion(delta)).max(0.0);
    let (mut low, mut high) = (0.0, next(0.0));
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        if next(middle) > middle {
            low = middle;
        } else {
            high = middle;
        }
    }
    let delta = 0.5 * (low + high);
    let trail = lead + 2.0 * delta;
    Some(if rise_leads {
        (lead, trail)
    } else {
        (trail, lead)
    })
}

pub fn edge_delay(point: &Point, sizes: &Sizes, tune: f64, edge: Edge) -> Option<f64> {
    let (rise, fall) = edge_delays(point, sizes, tune)?;
    Some(match edge {
        Edge::Rise => rise,
        Edge::Fall => fall,
    })
}

// RING
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ring {
    pub rise: f64,
    pub fall: f64,
    pub frequency: f64,
    pub duty: f64,   // percent
    pub margin: f64, // R_eq / R_V of the stronger half
}

/// f = 1/(2 M t_d) with t_d the mean of the two edges. A node is high for T/2 plus
/// half the difference of its fall and rise delays, which sets the duty cycle.
pub fn ring(point: &Point, sizes: &Sizes, tune: f64) -> Option<Ring> {
    let (rise, fall) = edge_delays(point, sizes, tune)?;
    let stages = sizes.stages as f64;
    let period = stages * (rise + fall);
    Some(Ring {
        rise,
        fall,
        frequency: 1.0 / period,
        duty: 100.0 * (0.5 + 0.5 * (fall - rise) / period),
        margin: latch_margin(point, sizes, tune),
    })
}

/// R_eq / R_V of the stronger half, which decides whether a cell switches at all
pub fn latch_margin(point: &Point, sizes: &Sizes, tune: f64) -> f64 {
    [Edge::Rise, Edge::Fall]
        .iter()
        .map(|&edge| {
            latch_resistance(point, sizes, edge) / tune_resistance(point, sizes, tune, edge)
        })
        .fold(0.0, f64::max)
}

/// Kvco as the slope between two TUNE values, in Hz/V
pub fn kvco(point: &Point, sizes: &Sizes, low: f64, high: f64) -> Option<f64> {
    let f_low = ring(point, sizes, low)?.frequency;
    let f_high = ring(point, sizes, high)?.frequency;
    Some((f_high - f_low) / (high - low))
}

/// Largest deviation of f from its least-squares line, in percent of the span between
/// the first and last points
pub fn linearity(points: &[(f64, f64)]) -> f64 {
    let count = points.len() as f64;
    let mean_x = points.iter().map(|p| p.0).sum::<f64>() / count;
    let mean_y = points.iter().map(|p| p.1).sum::<f64>() / count;
    let sxx: f64 = points.iter().map(|p| (p.0 - mean_x).powi(2)).sum();
    let sxy: f64 = points.iter().map(|p| (p.0 - mean_x) * (p.1 - mean_y)).sum();
    let slope = sxy / sxx;
    let span = points[points.len() - 1].1 - points[0].1;
    let worst = points
        .iter()
        .map(|p| (p.1 - (mean_y + slope * (p.0 - mean_x))).abs())
        .fold(0.0, f64::max);
    100.0 * worst / span.abs()
}

// MISMATCH
fn kind(point: &Point, part: Part) -> &Device {
    match part {
        Part::TuneN | Part::InputN | Part::EnableN | Part::TuneFloorN => &point.nfet,
        Part::TuneP | Part::InputP | Part::EnableP => &point.pfet,
    }
}

/// Sensitivities of a figure of one half cell to the threshold and to the conductance
/// factor of each of its devices, and to each latch resistance, each times its
/// 1-sigma spread. The figure is None where the cell does not run.
fn spread_terms(
    point: &Point,
    sizes: &Sizes,
    figure: &dyn Fn(&Point, &Sizes) -> Option<f64>,
) -> Option<Vec<f64>> {
    let base = figure(point, sizes)?;
    let step = 1e-3;
    let mut terms = Vec::new();

    for part in PARTS {
        let device = kind(point, part);
        let area = sizes.area(part);
        if area <= 0.0 {
            continue;
        }

        let mut moved = sizes.clone();
        moved.spread.vt[part as usize] += step;
        let slope = (figure(point, &moved)? - base) / step;
        terms.push(slope * device.avt / area.sqrt());

        let mut moved = sizes.clone();
        moved.spread.beta[part as usize] *= 1.0 + step;
        let slope = (figure(point, &moved)? - base) / step;
        terms.push(slope * device.abeta / area.sqrt());
    }

    // A latch device at full gate drive moves R_eq by a sigma_Vt / overdrive
    let latch = sizes.latch_width();
    for (edge, device, width) in [
        (Edge::Rise, &point.nfet, latch.n),
        (Edge::Fall, &point.pfet, latch.p),
    ] {
        let relative = device.exponent * device.avt
            / (width * sizes.length).sqrt()
            / (point.vdd - device.vt(0.0)).max(0.05);
        let mut moved = point.clone();
        match edge {
            Edge::Rise => moved.latch_n *= 1.0 + step,
            Edge::Fall => moved.latch_p *= 1.0 + step,
        }
        let slope = (figure(&moved, sizes)? - base) / step;
        terms.push(slope * relative);
    }
    Some(terms)
}

fn root_sum_square(terms: &[f64]) -> f64 {
    terms.iter().map(|term| term * term).sum::<f64>().sqrt()
}

/// Eqs. 21 and 22: sigma(f)/f from the Pelgrom spread of every device of a cell,
/// tune element, clocked inverter and latch alike. One period is a rise and a fall
/// through each of the 2M half cells, whose spreads are independent.
pub fn frequency_spread(point: &Point, sizes: &Sizes, tune: f64) -> Option<f64> {
    let half_cell =
        |point: &Point, sizes: &Sizes| ring(point, sizes, tune).map(|r| r.rise + r.fall);
    let base = half_cell(point, sizes)?;
    let terms = spread_terms(point, sizes, &half_cell)?;
    let halves = 2.0 * sizes.stages as f64;
    Some(root_sum_square(&terms) / (halves.sqrt() * base))
}

/// 1-sigma spread of ln(R_eq/R_V) of the stronger half
pub fn margin_spread(point: &Point, sizes: &Sizes, tune: f64) -> Option<f64> {
    let log_margin = |point: &Point, sizes: &Sizes| {
        let margin = latch_margin(point, sizes, tune);
        (margin.is_finite() && margin > 0.0).then(|| margin.ln())
    };
    let terms = spread_terms(point, sizes, &log_margin)?;
    Some(root_sum_square(&terms))
}

/// The margin lowered by three sigma of its spread
pub fn margin_three_sigma(point: &Point, sizes: &Sizes, tune: f64) -> Option<f64> {
    Some(latch_margin(point, sizes, tune) * (-3.0 * margin_spread(point, sizes, tune)?).exp())
}

// JITTER
/// Eqs. 26 to 30: three resistors each put kT/C_L on the node (Eq. 27), the slope is
/// VDD over the 10 to 90 % rise time (Eq. 28), sigma_td is their ratio (Eq. 29) and
/// the period jitter is sqrt(2M) sigma_td (Eq. 30). Seconds rms.
pub fn period_jitter(point: &Point, sizes: &Sizes, tune: f64) -> Option<f64> {
    ring(point, sizes, tune)?;
    let capacitance = node_capacitance(point, sizes);
    let kelvin = point.temp_c + 273.15;
    let noise = (3.0 * BOLTZMANN * kelvin / capacitance).sqrt();
    let mut sigma_sum = 0.0;
    for edge in [Edge::Rise, Edge::Fall] {
        // A follower crosses after its latch device has let go, through R_V alone
        let resistance = tune_resistance(point, sizes, tune, edge);
        let latch = latch_resistance(point, sizes, edge);
        let effective = if latch > resistance {
            resistance * latch / (resistance + latch)
        } else {
            resistance
        };
        let rise_time = 9.0_f64.ln() * capacitance * effective;
        let slope = point.vdd / rise_time;
        sigma_sum += noise / slope;
    }
    let sigma_delay = 0.5 * sigma_sum;
    Some((2.0 * sizes.stages as f64).sqrt() * sigma_delay)
}

// POWER
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Power {
    pub ring_dynamic: f64, // W
    pub direct_path: f64,  // W
    pub counter: f64,      // W
}

impl Power {
    /// Average VDD current of the ring alone, without the counter
    pub fn supply_current(&self, vdd: f64) -> f64 {
        (self.ring_dynamic + self.direct_path) / vdd
    }
}

/// Eqs. 41 to 44. Every phase node and every inverter output node swings rail to
/// rail once a period (Eq. 41). The direct path (Eq. 42) has the clocked inverter's
/// crossover current for the input ramp and the fight of the tune element against
/// the latch for the length of each edge. The counter on PH0 toggles bit k at
/// f/2^(k+1) (Eqs. 43 and 44).
pub fn power(point: &Point, sizes: &Sizes, tune: f64) -> Option<Power> {
    let ring = ring(point, sizes, tune)?;
    let vdd = point.vdd;
    let halves = 2.0 * sizes.stages as f64;
    let switched = halves * (node_capacitance(point, sizes) + internal_capacitance(point, sizes));
    let ring_dynamic = switched * vdd * vdd * ring.frequency;

    let mut direct = 0.0;
    let window = vdd - point.nfet.vt(0.0) - point.pfet.vt(0.0);
    for edge in [Edge::Rise, Edge::Fall] {
        let stack = stack_resistance(point, sizes, edge);
        let tune_r = tune_resistance(point, sizes, tune, edge);
        let latch = latch_resistance(point, sizes, edge);
        let (delay, device) = match edge {
            Edge::Rise => (ring.rise, &point.pfet),
            Edge::Fall => (ring.fall, &point.nfet),
        };

        // Veendrick's crossover term, with the stack's conductance per volt of
        // overdrive as the gain factor and the input ramp taken as 10 to 90 %
        if window > 0.0 {
            let gain = 1.0 / (stack * (vdd - device.vt(0.0)));
            let ramp = 9.0_f64.ln() / 2.0_f64.ln() * delay;
            direct += gain / 12.0 * window.powi(3) * ramp * ring.frequency;
        }

        // Latch fight current
        direct += vdd * vdd / (tune_r + latch) * delay * ring.frequency;
    }
    let direct_path = halves * direct;

    let counter: f64 = (0..COUNTER_BITS)
        .map(|bit| COUNTER_BIT_CAPACITANCE * vdd * vdd * ring.frequency / 2f64.powi(bit as i32))
        .sum();

    Some(Power {
        ring_dynamic,
        direct_path,
        counter,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(actual: f64, expected: f64, tolerance: f64) {
        let error = ((actual - expected) / expected).abs();
        assert!(error < tolerance, "{actual} against {expected}");
    }

    fn curved() -> Device {
        Device {
            beta: 1000.0,
            exponent: 1.5,
            vt0: 0.5,
            gamma: 0.4,
            phi: 0.8,
            cgate: 1e-9,
            coverlap: 0.0,
            cj_area: 0.0,
            cj_perimeter: 0.0,
            avt: 5e-9,
            abeta: 0.0,
            slope: 0.0,
            thermal: 0.0259,
        }
    }

    // A device that conducts beta W as soon as it is on, so that every resistance of
    // the model can be worked out on paper
    fn flat() -> Device {
        Device {
            exponent: 0.0,
            vt0: 0.3,
            gamma: 0.0,
            ..curved()
        }
    }

    fn point(device: Device) -> Point {
        Point {
            vdd: 1.8,
            temp_c: 27.0,
            nfet: device.clone(),
            pfet: Device {
                vt0: device.vt0 - 0.05 * (device.exponent > 0.0) as i32 as f64,
                ..device
            },
            latch_n: 5000.0,
            latch_p: 5000.0,
            latch_width: sizes().latch_width(),
        }
    }

    fn sizes() -> Sizes {
        Sizes {
            input_p: 4e-6,
            enable_p: 4e-6,
            input_n: 2e-6,
            enable_n: 2e-6,
            tune_n: 3e-6,
            tune_p: 1.5e-6,
            tune_floor_n: 0.0,
            nand_data_p: 0.42e-6,
            nand_reset_p: 0.42e-6,
            nand_data_n: 0.42e-6,
            nand_reset_n: 0.42e-6,
            latch_inv_p: 0.42e-6,
            latch_inv_n: 0.42e-6,
            length: 0.15e-6,
            floor_length: 1e-6,
            gate_lengths: GateLengths::uniform(0.15e-6),
            stages: 4,
            wire: 4.5e-15,
            inner_wire: 0.0,
            spread: Spread::default(),
        }
    }

    #[test]
    fn conductance_per_edge_matches_hand_calculation() {
        let point = point(curved());

        // Falling: nfet 1000 * 3e-6 * 1.0^1.5; pfet source at 1.5 V with 0.3 V of
        // back bias, V_t = 0.45 + 0.4 (sqrt(1.1) - sqrt(0.8)) = 0.511753
        let pfet = 1000.0 * 1.5e-6 * (1.5_f64 - 0.511753).powf(1.5);
        close(
            conductance_fall(&point, &sizes(), 1.5, 1.5),
            3e-3 + pfet,
            1e-5,
        );

        // Rising at the same voltages: the nfet's source sits at 1.5 V, so it is off,
        // and the pfet sees the full 1.8 V from the inverter side
        let pfet = 1000.0 * 1.5e-6 * 1.35_f64.powf(1.5);
        close(conductance_rise(&point, &sizes(), 1.5, 1.5), pfet, 1e-9);

        // Rising from a low output, the nfet is back with body effect
        let vt = 0.5 + 0.4 * ((0.8_f64 + 0.2).sqrt() - 0.8_f64.sqrt());
        let nfet = 1000.0 * 3e-6 * (1.5 - 0.2 - vt).powf(1.5);
        close(
            conductance_rise(&point, &sizes(), 1.5, 0.2),
            nfet + pfet,
            1e-9,
        );
    }

    #[test]
    fn threshold_follows_body_effect() {
        let device = curved();
        close(device.vt(0.0), 0.5, 1e-12);
        close(
            device.vt(1.0),
            0.5 + 0.4 * (1.8_f64.sqrt() - 0.8_f64.sqrt()),
            1e-12,
        );
        assert_eq!(device.conductance(1e-6, -0.1), 0.0);
    }

    #[test]
    fn latch_delay_form() {
        // R_eq/R_V = 1.5: C (6k) ln 6 = 1.075 C R_V, where C R_V ln 2 would be 0.69
        let delay = latch_delay(1e-14, 10e3, 15e3).unwrap();
        close(delay, 1e-14 * 6e3 * 6.0_f64.ln(), 1e-12);
        close(delay / (1e-14 * 10e3), 1.0751, 1e-3);

        // Without a latch the form falls back to ln 2
        let free = latch_delay(1e-14, 10e3, 1e12).unwrap();
        close(free, 1e-14 * 10e3 * std::f64::consts::LN_2, 1e-6);
    }

    #[test]
    fn latch_at_or_above_tune_element_stops_the_ring() {
        assert_eq!(latch_delay(1e-14, 10e3, 10e3), None);
        assert_eq!(latch_delay(1e-14, 10e3, 9e3), None);
        assert_eq!(latch_delay(1e-14, f64::INFINITY, 9e3), None);
        assert!(latch_delay(1e-14, 10e3, 10.01e3).is_some());

        // Both halves under their latch devices: the cell never switches
        let mut point = point(flat());
        point.latch_n = 700.0;
        point.latch_p = 1200.0;
        assert_eq!(ring(&point, &sizes(), 1.7), None);
    }

    // A latch four times as strong must slow the ring, where the ln 2 form would have
    // sped it up. Four times the width divides R_eq by four.
    #[test]
    fn four_times_the_latch_lowers_f() {
        let mut point = point(flat());
        point.latch_n = 20e3;
        point.latch_p = 20e3;
        let weak = ring(&point, &sizes(), 1.7).unwrap().frequency;
        point.latch_n = 5e3;
        point.latch_p = 5e3;
        let strong = ring(&point, &sizes(), 1.7).unwrap().frequency;
        assert!(strong < 0.97 * weak, "{strong} against {weak}");

        let mut wide = sizes();
        for width in [
            &mut wide.nand_data_n,
            &mut wide.nand_reset_n,
            &mut wide.latch_inv_n,
            &mut wide.nand_data_p,
            &mut wide.nand_reset_p,
            &mut wide.latch_inv_p,
        ] {
            *width *= 4.0;
        }
        point.latch_width = sizes().latch_width();
        close(latch_resistance(&point, &wide, Edge::Rise), 1250.0, 1e-6);
        close(latch_resistance(&point, &wide, Edge::Fall), 1250.0, 1e-6);
    }

    #[test]
    fn stronger_half_flips_the_cell() {
        // The falling half (R_V 1222 ohm) loses to its 1200 ohm latch device, but the
        // rising half (722 ohm) beats its own, so the cell still switches, and the
        // fall follows the rise
        let mut point = point(flat());
        point.latch_n = 5000.0;
        point.latch_p = 1200.0;
        let ring = ring(&point, &sizes(), 1.7).unwrap();
        assert!(ring.fall > ring.rise);
        assert!(ring.margin > 1.0);
        point.latch_n = 700.0;
        assert!(latch_margin(&point, &sizes(), 1.7) < 1.0);
    }

    // C_L of the flat case: next input gates 6 fF, latch gates 0.84 fF, 4.5 fF wire
    const FLAT_CAPACITANCE: f64 = 6e-15 + 0.84e-15 + 4.5e-15;

    #[test]
    fn ring_matches_hand_calculation() {
        let mut point = point(flat());
        let sizes = sizes();

        // R_V: tune element 1/(1000 (3 + 1.5) um) = 222.2 ohm on both edges, plus the
        // stack, 2/(1000 * 2 um) for a fall and 2/(1000 * 4 um) for a rise
        let tune = 1.0 / 4.5e-3;
        close(
            tune_resistance(&point, &sizes, 1.7, Edge::Fall),
            tune + 1000.0,
            1e-5,
        );
        close(
            tune_resistance(&point, &sizes, 1.7, Edge::Rise),
            tune + 500.0,
            1e-5,
        );
        close(node_capacitance(&point, &sizes), FLAT_CAPACITANCE, 1e-12);
        assert_eq!(internal_capacitance(&point, &sizes), 0.0);
        assert_eq!(point.nfet.ramp_coefficient(1.8), 0.0);

        // No latch: each edge is C R_V ln 2 on its own
        point.latch_n = 1e15;
        point.latch_p = 1e15;
        let fall = FLAT_CAPACITANCE * (tune + 1000.0) * std::f64::consts::LN_2;
        let rise = FLAT_CAPACITANCE * (tune + 500.0) * std::f64::consts::LN_2;
        let free = ring(&point, &sizes, 1.7).unwrap();
        close(free.fall, fall, 1e-4);
        close(free.rise, rise, 1e-4);
        close(free.frequency, 1.0 / (4.0 * (rise + fall)), 1e-4);

        // A slower fall keeps a node high for longer
        close(
            free.duty,
            100.0 * (0.5 + (fall - rise) / (8.0 * (rise + fall))),
            1e-4,
        );
        assert!(free.duty > 50.0);

        // A 5 kohm latch against the rise only: the rise takes
        // C (R_V || R_eq) ln(2 R_eq/(R_eq - R_V)), and the unopposed fall is as before
        point.latch_n = 5000.0;
        let rv = tune + 500.0;
        let opposed =
            FLAT_CAPACITANCE * (rv * 5000.0 / (rv + 5000.0)) * (10000.0 / (5000.0 - rv)).ln();
        let ring = ring(&point, &sizes, 1.7).unwrap();
        close(ring.rise, opposed, 1e-5);
        close(ring.fall, fall, 1e-4);
        close(ring.margin, 1e15 / (tune + 1000.0), 1e-5);
    }

    #[test]
    fn jitter_matches_hand_calculation() {
        let mut point = point(flat());
        point.latch_n = 1e15;
        point.latch_p = 1e15;
        let sizes = sizes();
        let capacitance = FLAT_CAPACITANCE;
        let noise = (3.0 * BOLTZMANN * 300.15 / capacitance).sqrt();
        let sigma = |rv: f64| noise * 9.0_f64.ln() * capacitance * rv / 1.8;
        let tune = 1.0 / 4.5e-3;
        let expected = 8.0_f64.sqrt() * 0.5 * (sigma(tune + 1000.0) + sigma(tune + 500.0));
        close(period_jitter(&point, &sizes, 1.7).unwrap(), expected, 1e-5);

        // Hotter means more noise, by the square root of the temperature ratio
        let mut hot = point.clone();
        hot.temp_c = 327.0;
        let ratio = period_jitter(&hot, &sizes, 1.7).unwrap() / expected;
        close(ratio, (600.15_f64 / 300.15).sqrt(), 1e-5);
    }

    #[test]
    fn power_matches_hand_calculation() {
        let mut point = point(flat());
        point.latch_n = 1e15;
        point.latch_p = 1e15;
        let sizes = sizes();
        let ring = ring(&point, &sizes, 1.7).unwrap();
        let power = power(&point, &sizes, 1.7).unwrap();
        let f = ring.frequency;

        close(
            power.ring_dynamic,
            8.0 * FLAT_CAPACITANCE * 1.8 * 1.8 * f,
            1e-12,
        );

        // Crossover: window 1.8 - 0.3 - 0.3, gain 1/(R_stack 1.5 V), ramp ln 9/ln 2
        // times the edge; no fight without a latch; both edges of 8 half cells
        let ramp = 9.0_f64.ln() / 2.0_f64.ln();
        let crossover = |stack: f64, delay: f64| {
            1.0 / (stack * 1.5) / 12.0 * 1.2_f64.powi(3) * ramp * delay * f
        };
        let direct = 8.0 * (crossover(1000.0, ring.fall) + crossover(500.0, ring.rise));
        close(power.direct_path, direct, 1e-6);

        // Counter: 10 fF toggling at f, f/2 ... f/128
        let counter = 10e-15 * 1.8 * 1.8 * f * (2.0 - 1.0 / 128.0);
        close(power.counter, counter, 1e-12);
        close(
            power.supply_current(1.8),
            (power.ring_dynamic + power.direct_path) / 1.8,
            1e-12,
        );
    }

    #[test]
    fn weak_inversion_keeps_a_small_current() {
        let mut device = curved();
        assert_eq!(device.conductance(1e-6, -0.1), 0.0);
        device.slope = 1.5;

        // 2 n U_T ln(1 + e^(V_ov / 2 n U_T)) at V_ov = 0 is 2 n U_T ln 2
        let scale = 2.0 * 1.5 * 0.0259;
        close(
            device.conductance(1e-6, 0.0),
            1e-3 * (scale * 2.0_f64.ln()).powf(1.5),
            1e-12,
        );
        close(device.conductance(1e-6, 1.0), 1e-3, 1e-6);
        assert!(device.conductance(1e-6, -0.1) > 0.0);
    }

    #[test]
    fn ramp_coefficient_of_the_alpha_power_law() {
        // 1/2 - (1 - 0.5/1.8)/(1 + 1.5)
        close(
            curved().ramp_coefficient(1.8),
            0.5 - (1.0 - 0.5 / 1.8) / 2.5,
            1e-12,
        );
        // A low threshold and a soft law switch before mid-swing: no ramp term
        let mut low = curved();
        low.vt0 = 0.1;
        low.exponent = 0.5;
        assert_eq!(low.ramp_coefficient(1.8), 0.0);
    }

    #[test]
    fn linearity_of_a_bowed_line() {
        // Line through (0, -1/3) with slope 2; residuals 1/3, -2/3, 1/3 over a span of 4
        close(
            linearity(&[(0.0, 0.0), (1.0, 1.0), (2.0, 4.0)]),
            100.0 * (2.0 / 3.0) / 4.0,
            1e-12,
        );
        assert!(linearity(&[(0.8, 400e6), (1.2, 500e6), (1.7, 625e6)]) < 1e-9);
    }

    // Second route for the mismatch terms: a central difference of +-1 sigma for the
    // threshold and the conductance factor of every device, and for each latch
    // resistance, on any figure of the cell
    fn central_variance(
        point: &Point,
        sizes: &Sizes,
        figure: &dyn Fn(&Point, &Sizes) -> f64,
    ) -> f64 {
        let mut variance = 0.0;
        for part in PARTS {
            let device = kind(point, part);
            if sizes.width(part) == 0.0 {
                continue;
            }
            let length = if part == Part::TuneFloorN {
                sizes.floor_length
            } else {
                0.15e-6
            };
            let root_area = (sizes.width(part) * length).sqrt();
            let sigma_vt = device.avt / root_area;
            let sigma_beta = device.abeta / root_area;
            let (mut up, mut down) = (sizes.clone(), sizes.clone());
            up.spread.vt[part as usize] = sigma_vt;
            down.spread.vt[part as usize] = -sigma_vt;
            variance += ((figure(point, &up) - figure(point, &down)) / 2.0).powi(2);
            let (mut up, mut down) = (sizes.clone(), sizes.clone());
            up.spread.beta[part as usize] = 1.0 + sigma_beta;
            down.spread.beta[part as usize] = 1.0 - sigma_beta;
            variance += ((figure(point, &up) - figure(point, &down)) / 2.0).powi(2);
        }
        let latch = sizes.latch_width();
        for edge in [Edge::Rise, Edge::Fall] {
            let (width, device) = match edge {
                Edge::Rise => (latch.n, &point.nfet),
                Edge::Fall => (latch.p, &point.pfet),
            };
            let relative =
                device.exponent * device.avt / (width * 0.15e-6).sqrt() / (point.vdd - device.vt0);
            let (mut up, mut down) = (point.clone(), point.clone());
            match edge {
                Edge::Rise => {
                    up.latch_n *= 1.0 + relative;
                    down.latch_n *= 1.0 - relative;
                }
                Edge::Fall => {
                    up.latch_p *= 1.0 + relative;
                    down.latch_p *= 1.0 - relative;
                }
            }
            variance += ((figure(&up, sizes) - figure(&down, sizes)) / 2.0).powi(2);
        }
        variance
    }

    // sigma(f)/f at TUNE = 1.2 V against the second route, over 2M halves
    fn spread_matches_a_central_difference(point: &Point, sizes: &Sizes) {
        let spread = frequency_spread(point, sizes, 1.2).unwrap();
        let figure = half_cell(1.2);
        let expected = central_variance(point, sizes, &figure).sqrt()
            / (8.0_f64.sqrt() * figure(point, sizes));
        assert!(expected > 1e-4, "{expected}");
        close(spread, expected, 0.02);
    }

    fn half_cell(tune: f64) -> impl Fn(&Point, &Sizes) -> f64 {
        move |point: &Point, sizes: &Sizes| {
            let ring = ring(point, sizes, tune).unwrap();
            ring.rise + ring.fall
        }
    }

    #[test]
    fn frequency_spread_agrees_with_a_central_difference() {
        let mut device = curved();
        device.abeta = 1e-8;
        let point = point(device);
        spread_matches_a_central_difference(&point, &sizes());
    }

    #[test]
    fn frequency_spread_of_the_conductance_factor_alone() {
        // No threshold spread, so the latch terms vanish too and only abeta is left
        let mut device = curved();
        device.avt = 0.0;
        device.abeta = 1e-8;
        let point = point(device);
        spread_matches_a_central_difference(&point, &sizes());
    }

    #[test]
    fn frequency_spread_of_the_devices_without_the_latch() {
        // Latches far out of reach, so the device terms alone carry the spread
        let mut point = point(curved());
        point.latch_n = 1e15;
        point.latch_p = 1e15;
        spread_matches_a_central_difference(&point, &sizes());
    }

    #[test]
    fn margin_three_sigma_matches_a_central_difference() {
        let mut device = curved();
        device.avt = 1e-8;
        device.abeta = 1e-8;
        let point = point(device);
        let sizes = sizes();
        let margin = latch_margin(&point, &sizes, 0.8);
        let log_margin = |point: &Point, sizes: &Sizes| latch_margin(point, sizes, 0.8).ln();
        let sigma = central_variance(&point, &sizes, &log_margin).sqrt();
        assert!(sigma > 0.03, "{sigma}");
        close(margin_spread(&point, &sizes, 0.8).unwrap(), sigma, 0.02);

        // Three sigma below, not two or six
        let lowered = margin_three_sigma(&point, &sizes, 0.8).unwrap();
        close(lowered, margin * (-3.0 * sigma).exp(), 0.005);
        assert!(lowered < margin);
    }

    // Flat devices with junctions and overlaps, and a latch of six different widths
    fn loaded() -> (Point, Sizes) {
        let device = Device {
            coverlap: 3e-10,
            cj_area: 1e-3,
            cj_perimeter: 1e-10,
            ..flat()
        };
        let sizes = Sizes {
            nand_data_p: 0.5e-6,
            nand_reset_p: 0.6e-6,
            nand_data_n: 0.7e-6,
            nand_reset_n: 0.8e-6,
            latch_inv_p: 0.9e-6,
            latch_inv_n: 1.0e-6,
            enable_n: 6e-6,
            enable_p: 12e-6,
            ..sizes()
        };
        let mut point = point(device);
        point.latch_width = sizes.latch_width();
        (point, sizes)
    }

    #[test]
    fn node_capacitances_match_hand_calculation() {
        let (point, sizes) = loaded();

        // A drain junction of width w um is 0.29 w fF of area and 0.2 (w + 0.29) fF of
        // edge, 0.49 w + 0.058 fF in all. Both phase nodes carry 6 fF of next input
        // gates and the tune element's Y side, 2.205 + 0.116 fF of junction and
        // 1.35 fF of overlap.
        // OUTN: latch inverter gates 1.9, NAND drains 0.882 + 0.174, overlaps
        // 2 x 0.15 + 0.18 + 2 x 0.21 = 0.9, in all 13.527 fF
        // OUTP: NAND data gates 1.2, inverter drains 0.931 + 0.116, overlaps
        // 2 x 0.57 = 1.14, in all 13.058 fF
        close(
            node_capacitance(&point, &sizes),
            0.5 * (13.527e-15 + 13.058e-15) + 4.5e-15,
            1e-9,
        );

        // Inverter output: input drains 2 and 4 um, tune drains 3 and 1.5 um, 5.377 fF
        // of junction; input overlaps doubled, 3.6 fF, tune overlaps 1.35 fF. The
        // 6 and 12 um enable devices sit at the rails and add nothing.
        close(internal_capacitance(&point, &sizes), 10.327e-15, 1e-9);

        // The wiring allowance adds to the inverter output alone
        let wired = Sizes {
            inner_wire: 2.7e-15,
            ..sizes.clone()
        };
        close(internal_capacitance(&point, &wired), 13.027e-15, 1e-9);
        close(
            node_capacitance(&point, &wired),
            node_capacitance(&point, &sizes),
            1e-12,
        );
    }

    #[test]
    fn floor_nfet_by_hand() {
        // 0.42/1.0 um carries the current of 0.063 um at the fit's 0.15 um. Falling,
        // its gate sees the full 1.8 V; rising from 0.2 V it sees 1.6 V less the
        // threshold, like the tune nfet with VDD in place of TUNE.
        let point = point(curved());
        let plain = sizes();
        let floored = Sizes {
            tune_floor_n: 0.42e-6,
            floor_length: 1e-6,
            ..sizes()
        };
        close(floored.floor_width(), 0.063e-6, 1e-12);
        let falling = 1000.0 * 0.063e-6 * (1.8_f64 - 0.5).powf(1.5);
        close(
            conductance_fall(&point, &floored, 1.5, 1.5)
                - conductance_fall(&point, &plain, 1.5, 1.5),
            falling,
            1e-9,
        );
        let vt = 0.5 + 0.4 * ((0.8_f64 + 0.2).sqrt() - 0.8_f64.sqrt());
        let rising = 1000.0 * 0.063e-6 * (1.8 - 0.2 - vt).powf(1.5);
        close(
            conductance_rise(&point, &floored, 1.5, 0.2)
                - conductance_rise(&point, &plain, 1.5, 0.2),
            rising,
            1e-9,
        );

        // Each side carries its junction, 0.49 x 0.42 + 0.058 = 0.2638 fF, its
        // overlap, 0.126 fF, and half its channel, 0.5 x 0.42 x 1.0/0.15 = 1.4 fF
        let (loaded_point, loaded_sizes) = loaded();
        let with_floor = Sizes {
            tune_floor_n: 0.42e-6,
            floor_length: 1e-6,
            ..loaded_sizes.clone()
        };
        let side = 0.2638e-15 + 0.126e-15 + 1.4e-15;
        close(
            internal_capacitance(&loaded_point, &with_floor)
                - internal_capacitance(&loaded_point, &loaded_sizes),
            side,
            1e-9,
        );
        close(
            node_capacitance(&loaded_point, &with_floor)
                - node_capacitance(&loaded_point, &loaded_sizes),
            side,
            1e-9,
        );
    }

    #[test]
    fn gate_capacitance_follows_length() {
        // The latch inverter nfet at 0.3 um puts twice its 0.15 um gate on OUTN,
        // 1 fF more for 1.0 um of width; the node sum is the mean of OUTN and OUTP
        let (point, sizes) = loaded();
        let longer = Sizes {
            gate_lengths: GateLengths {
                latch_inv_n: 0.3e-6,
                ..sizes.gate_lengths
            },
            ..sizes.clone()
        };
        close(
            node_capacitance(&point, &longer) - node_capacitance(&point, &sizes),
            0.5e-15,
            1e-9,
        );
    }

    #[test]
    fn latch_widths_by_hand() {
        // Pull-down: NAND nfets of 0.7 and 0.8 um in series, 0.3733 um, beside the
        // 1.0 um inverter nfet. Pull-up: 0.5 um NAND data pfet beside the 0.9 um one.
        let (_, sizes) = loaded();
        let width = sizes.latch_width();
        close(width.n, 0.5 * (0.56 / 1.5 + 1.0) * 1e-6, 1e-12);
        close(width.p, 0.7e-6, 1e-12);
    }

    #[test]
    fn sizes_from_the_design_file() {
        let design = Design::load(std::path::Path::new("tests/cases/design/good.toml")).unwrap();
        let sizes = Sizes::from_design(&design);
        close(sizes.length, design.device("tune_n").l * 1e-6, 1e-12);
        assert!((1e-7..1e-6).contains(&sizes.length), "{}", sizes.length);
        close(
            sizes.tune_n,
            design.device("tune_n").w * design.device("tune_n").m as f64 * 1e-6,
            1e-12,
        );

        // 5 fF of wiring and the load outside, 6 fF on PH0 and 3 fF on the other
        // seven phases, 3.375 fF on average; 2.7 fF on each inverter output
        close(sizes.wire, 8.375e-15, 1e-12);
        close(sizes.inner_wire, 2.7e-15, 1e-12);
    }

    #[test]
    fn power_with_a_latch_on_one_edge() {
        let mut point = point(flat());
        point.latch_n = 5000.0;
        point.latch_p = 1e15;
        let sizes = sizes();
        let ring = ring(&point, &sizes, 1.7).unwrap();
        let power = power(&point, &sizes, 1.7).unwrap();
        let f = ring.frequency;

        // Crossover as in the case without a latch, and the rising tune element
        // (722.2 ohm) against the 5 kohm latch for the length of the rise
        let ramp = 9.0_f64.ln() / 2.0_f64.ln();
        let crossover = |stack: f64, delay: f64| {
            1.0 / (stack * 1.5) / 12.0 * 1.2_f64.powi(3) * ramp * delay * f
        };
        let fight = 1.8 * 1.8 / (1.0 / 4.5e-3 + 500.0 + 5000.0) * ring.rise * f;
        let direct = 8.0 * (crossover(1000.0, ring.fall) + crossover(500.0, ring.rise) + fight);
        close(power.direct_path, direct, 1e-6);
        assert!(8.0 * fight > 0.3 * power.direct_path);
    }

    #[test]
    fn jitter_with_a_latch_on_one_edge() {
        let sizes = sizes();
        let capacitance = FLAT_CAPACITANCE;
        let noise = (3.0 * BOLTZMANN * 300.15 / capacitance).sqrt();
        let sigma = |resistance: f64| noise * 9.0_f64.ln() * capacitance * resistance / 1.8;
        let tune = 1.0 / 4.5e-3;
        let (rise, fall) = (tune + 500.0, tune + 1000.0);
        let parallel = |a: f64, b: f64| a * b / (a + b);

        // A 5 kohm latch against the rise only: the rise slopes with R_V || R_eq
        let mut point = point(flat());
        point.latch_n = 5000.0;
        point.latch_p = 1e15;
        let expected = 8.0_f64.sqrt() * 0.5 * (sigma(parallel(rise, 5000.0)) + sigma(fall));
        close(period_jitter(&point, &sizes, 1.7).unwrap(), expected, 1e-5);

        // A 1.2 kohm latch under the falling R_V: the fall follows and runs through
        // R_V alone, and the rise keeps its own latch
        point.latch_p = 1200.0;
        let expected = 8.0_f64.sqrt() * 0.5 * (sigma(parallel(rise, 5000.0)) + sigma(fall));
        close(period_jitter(&point, &sizes, 1.7).unwrap(), expected, 1e-5);

        // The same latch on the fall alone
        point.latch_n = 1e15;
        point.latch_p = 5000.0;
        let expected = 8.0_f64.sqrt() * 0.5 * (sigma(rise) + sigma(parallel(fall, 5000.0)));
        close(period_jitter(&point, &sizes, 1.7).unwrap(), expected, 1e-5);
    }

    #[test]
    fn period_has_no_step_as_the_follower_latch_weakens() {
        // The follower's latch swept through the level at which it lets go at
        // mid-swing. A step in the period there would show as one difference far
        // larger than its neighbours.
        let mut point = point(curved());
        let sizes = sizes();
        point.latch_n = 1e5;
        let periods: Vec<f64> = (0..400)
            .map(|index| {
                point.latch_p = 300.0 * 1.01_f64.powi(index);
                let ring = ring(&point, &sizes, 1.2).unwrap();
                ring.rise + ring.fall
            })
            .collect();
        let steps: Vec<f64> = periods
            .windows(2)
            .map(|pair| (pair[1] - pair[0]).abs())
            .collect();
        for index in 1..steps.len() - 1 {
            let around = steps[index - 1].max(steps[index + 1]);
            assert!(
                steps[index] <= 3.0 * around + 1e-16,
                "step of {:e} s at latch {:.0} ohm, {:e} s around it",
                steps[index],
                300.0 * 1.01_f64.powi(index as i32 + 1),
                around
            );
        }
    }

    #[test]
    fn follower_matches_a_second_calculation() {
        // The rise (R_V 722.2 ohm) leads past its 5 kohm latch, and the fall (R_V
        // 1222.2 ohm) cannot pass its 1.2 kohm latch on its own. The fall heads for
        // 1.8 x 1200/2422.2 = 0.892 V, short of mid-swing, until the rise crosses.
        let mut point = point(flat());
        point.latch_n = 5000.0;
        point.latch_p = 1200.0;
        let sizes = sizes();
        let capacitance = FLAT_CAPACITANCE;
        let (rise_rv, fall_rv) = (1.0 / 4.5e-3 + 500.0, 1.0 / 4.5e-3 + 1000.0);
        let lead = capacitance
            * (rise_rv * 5000.0 / (rise_rv + 5000.0))
            * (10000.0 / (5000.0 - rise_rv)).ln();

        // Fight towards the settled level, then a free run through R_V alone, whose
        // time from x to mid-swing is C R_V ln((VDD - x)/(VDD/2))
        let settled = 1.8 * 1200.0 / (fall_rv + 1200.0);
        let tau = capacitance * fall_rv * 1200.0 / (fall_rv + 1200.0);
        let completion = |delta: f64| {
            let reached = settled * (1.0 - (-(delta + lead) / tau).exp());
            capacitance * fall_rv * ((1.8 - reached) / 0.9).ln()
        };
        let (mut low, mut high) = (0.0, 1e-9);
        for _ in 0..100 {
            let middle = 0.5 * (low + high);
            if completion(middle) > middle {
                low = middle;
            } else {
                high = middle;
            }
        }
        let delta = 0.5 * (low + high);

        let ring = ring(&point, &sizes, 1.7).unwrap();
        close(ring.rise, lead, 1e-4);
        close(ring.fall, lead + 2.0 * delta, 1e-3);
        assert!(delta > 0.2 * lead, "{delta} against {lead}");
    }
}
