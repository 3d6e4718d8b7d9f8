use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use gds21::{
    GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
};

use crate::design::{phase, Design};

// LAYERS
type Layer = (i16, i16);
const NWELL: Layer = (64, 20);
const TAP: Layer = (65, 44);
const PSDM: Layer = (94, 20);
const NSDM: Layer = (93, 44);
const LICON: Layer = (66, 44);
const LI: Layer = (67, 20);
const MCON: Layer = (67, 44);
const MET1: Layer = (68, 20);
const VIA1: Layer = (68, 44);
const MET2: Layer = (69, 20);
const VIA2: Layer = (69, 44);
const MET3: Layer = (70, 20);

// Label and pin layers of a metal
fn label_of(metal: Layer) -> (Layer, Layer) {
    ((metal.0, 5), (metal.0, 16))
}

pub const STAGE: &str = "vcro_stage";
pub const ENABLE: &str = "vcro_enable";
pub const DUMMY: &str = "vcro_dummy";
pub const TOP: &str = "vcro";

const STAGE_PINS: [&str; 10] = [
    "INP", "INN", "OUTP", "OUTN", "EN", "ENB", "R", "TUNE", "VDD", "VSS",
];
const ENABLE_PINS: [&str; 5] = ["EN", "ENI", "ENB", "VDD", "VSS"];
const DUMMY_PINS: [&str; 2] = ["VDD", "VSS"];

// RULES (nm)
const TAP_WIDTH: i64 = 410;
const IMPLANT: i64 = 125; // psdm and nsdm past the tap
const CONTACT: i64 = 170;
const LICON_PITCH: i64 = 340;
const MCON_PITCH: i64 = 360;
const RING_METAL: i64 = 480;
const WELL_RING: i64 = 840;
const TAP_TO_WELL: i64 = 300;
const WELL_SPACE: i64 = 1300; // to the n-well of the cells, over the 1.27 um rule
const END_SPACE: i64 = 600; // well ring to the rows above and below
const CELL_IMPLANT: i64 = 90; // implant of the leaves past their bottom edge
const MET2_WIRE: i64 = 140;
const MET3_WIRE: i64 = 300;
const MET3_PITCH: i64 = 700; // leaves 0.36 um between via2 pads side by side
const TRACK_CLEAR: i64 = 370; // first metal2 track clear of the ring pins
const PIN_PAD_X: i64 = 370; // ring pin widened for a via2

#[derive(Debug)]
pub struct Error {
    pub cell: String,
    pub message: String,
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {}", self.cell, self.message)
    }
}

impl std::error::Error for Error {}

fn error(cell: &str, message: String) -> Error {
    Error {
        cell: cell.to_string(),
        message,
    }
}

// GEOMETRY
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    fn around(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    }

    fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    fn contains(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }
}

// Leaf orientations
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Orient {
    AsDrawn,
    MirrorX,
    MirrorY,
    Turned,
}

impl Orient {
    fn apply(self, origin: (i64, i64), x: i64, y: i64) -> (i64, i64) {
        let (tx, ty) = origin;
        match self {
            Orient::AsDrawn => (tx + x, ty + y),
            Orient::MirrorX => (tx - x, ty + y),
            Orient::MirrorY => (tx + x, ty - y),
            Orient::Turned => (tx - x, ty - y),
        }
    }

    fn strans(self) -> Option<GdsStrans> {
        let (reflected, angle) = match self {
            Orient::AsDrawn => return None,
            Orient::MirrorX => (true, 180.0),
            Orient::MirrorY => (true, 0.0),
            Orient::Turned => (false, 180.0),
        };
        Some(GdsStrans {
            reflected,
            angle: Some(angle),
            ..Default::default()
        })
    }
}

// LEAVES
pub struct Leaf {
    pub name: String,
    library: GdsLibrary,
    pub width: i64,
    pub vss_y: i64,
    pub vdd_y: i64,
    pub pins: BTreeMap<String, Rect>,
}

impl Leaf {
    pub fn load(dir: &Path, name: &str, expected: &[&str]) -> Result<Leaf, Error> {
        let path = dir.join(format!("{name}.gds"));
        let library = GdsLibrary::load(&path)
            .map_err(|why| error(name, format!("cannot read {}: {why:?}", path.display())))?;
        let top = library
            .structs
            .iter()
            .find(|structure| structure.name == name)
            .ok_or_else(|| error(name, format!("{} holds no cell {name}", path.display())))?;

        let mut texts = Vec::new();
        let mut shapes = Vec::new();
        for element in &top.elems {
            match element {
                GdsElement::GdsTextElem(text) => texts.push((
                    text.string.clone(),
                    (text.layer, text.texttype),
                    text.xy.clone(),
                )),
                GdsElement::GdsBoundary(boundary) => {
                    if let Some(rect) = bounds(&boundary.xy) {
                        shapes.push(((boundary.layer, boundary.datatype), rect));
                    }
                }
                _ => {}
            }
        }

        // Pins from labels on pin shapes
        let mut pins = BTreeMap::new();
        for (text, layer, point) in texts {
            if layer.1 != 5 {
                continue;
            }
            let pin_layer = (layer.0, 16);
            let (x, y) = (i64::from(point.x), i64::from(point.y));
            if let Some((_, rect)) = shapes
                .iter()
                .find(|(shape_layer, rect)| *shape_layer == pin_layer && rect.contains(x, y))
            {
                pins.insert(text, *rect);
            }
        }
        for pin in expected {
            if !pins.contains_key(*pin) {
                return Err(error(
                    name,
                    format!("no label {pin} on a pin shape in {}", path.display()),
                ));
            }
        }

        let vss = pins["VSS"];
        let vdd = pins["VDD"];
        if vss.x0 != 0 || vdd.x0 != 0 || vss.x1 != vdd.x1 {
            return Err(error(
                name,
                "the VSS and VDD rails do not span the cell from x = 0".to_string(),
            ));
        }
        Ok(Leaf {
            name: name.to_string(),
            library,
            width: vss.x1,
            vss_y: vss.centre().1,
            vdd_y: vdd.centre().1,
            pins,
        })
    }

    // Core between the rails
    fn core(&self) -> Rect {
        Rect::new(0, self.vss_y, self.width, self.vdd_y)
    }
}

fn bounds(points: &[GdsPoint]) -> Option<Rect> {
    let first = points.first()?;
    let mut rect = Rect::new(
        i64::from(first.x),
        i64::from(first.y),
        i64::from(first.x),
        i64::from(first.y),
    );
    for point in points {
        rect.x0 = rect.x0.min(i64::from(point.x));
        rect.y0 = rect.y0.min(i64::from(point.y));
        rect.x1 = rect.x1.max(i64::from(point.x));
        rect.y1 = rect.y1.max(i64::from(point.y));
    }
    Some(rect)
}

pub struct Placed {
    pub instance: String,
    pub leaf: usize,
    pub orient: Orient,
    pub origin: (i64, i64),
}

// THE RING
pub struct Ring {
    pub leaves: Vec<Leaf>,
    pub placed: Vec<Placed>,
    shapes: Vec<(Layer, Rect)>,
    texts: Vec<(String, Layer, (i64, i64))>,
    pub outline: Rect,
    pub phase_length: BTreeMap<String, i64>,
}

impl Ring {
    fn leaf_of(&self, instance: &str) -> (&Placed, &Leaf) {
        let placed = self
            .placed
            .iter()
            .find(|placed| placed.instance == instance)
            .unwrap();
        (placed, &self.leaves[placed.leaf])
    }

    /// A pin of a placed cell in the ring's coordinates
    pub fn pin(&self, instance: &str, pin: &str) -> Rect {
        let (placed, leaf) = self.leaf_of(instance);
        transform(placed, &leaf.pins[pin])
    }

    fn pin_centre(&self, instance: &str, pin: &str) -> (i64, i64) {
        self.pin(instance, pin).centre()
    }

    fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    fn label(&mut self, name: &str, metal: Layer, rect: Rect) {
        let (text, pin) = label_of(metal);
        self.add(pin, rect);
        self.texts.push((name.to_string(), text, rect.centre()));
    }

    fn wire(&mut self, layer: Layer, width: i64, from: (i64, i64), to: (i64, i64)) {
        let half = width / 2;
        self.add(
            layer,
            Rect::new(
                from.0.min(to.0) - half,
                from.1.min(to.1) - half,
                from.0.max(to.0) + half,
                from.1.max(to.1) + half,
            ),
        );
    }

    fn via1(&mut self, x: i64, y: i64) {
        self.add(VIA1, Rect::around(x, y, 150, 150));
        self.add(MET1, Rect::around(x, y, 320, 320));
        self.add(MET2, Rect::around(x, y, 320, 320));
    }

    fn via2(&mut self, x: i64, y: i64) {
        self.add(VIA2, Rect::around(x, y, 200, 200));
        self.add(MET2, Rect::around(x, y, PIN_PAD_X, 300));
        self.add(MET3, Rect::around(x, y, 340, 340));
    }

    // Tap strip with contacts
    fn tap_strip(&mut self, strip: Rect, implant: Layer) {
        self.add(TAP, strip);
        self.add(
            implant,
            Rect::new(
                strip.x0 - IMPLANT,
                strip.y0 - IMPLANT,
                strip.x1 + IMPLANT,
                strip.y1 + IMPLANT,
            ),
        );
        let horizontal = strip.x1 - strip.x0 > strip.y1 - strip.y0;
        let (along0, along1, across) = if horizontal {
            (strip.x0, strip.x1, strip.centre().1)
        } else {
            (strip.y0, strip.y1, strip.centre().0)
        };
        let place = |along: i64, across: i64| {
            if horizontal {
                (along, across)
            } else {
                (across, along)
            }
        };
        let li = if horizontal {
            Rect::new(
                along0 + 100,
                across - CONTACT / 2,
                along1 - 100,
                across + CONTACT / 2,
            )
        } else {
            Rect::new(
                across - CONTACT / 2,
                along0 + 100,
                across + CONTACT / 2,
                along1 - 100,
            )
        };
        self.add(LI, li);
        let metal = if horizontal {
            Rect::new(
                along0,
                across - RING_METAL / 2,
                along1,
                across + RING_METAL / 2,
            )
        } else {
            Rect::new(
                across - RING_METAL / 2,
                along0,
                across + RING_METAL / 2,
                along1,
            )
        };
        self.add(MET1, metal);
        let mut along = along0 + 300;
        while along + 300 <= along1 {
            let (x, y) = place(along, across);
            self.add(LICON, Rect::around(x, y, CONTACT, CONTACT));
            along += LICON_PITCH;
        }
        let mut along = along0 + 300;
        while along + 300 <= along1 {
            let (x, y) = place(along, across);
            self.add(MCON, Rect::around(x, y, CONTACT, CONTACT));
            along += MCON_PITCH;
        }
    }

    // Tap ring on a centre line
    fn tap_ring(&mut self, centre: Rect, implant: Layer) {
        let half = TAP_WIDTH / 2;
        let Rect { x0, y0, x1, y1 } = centre;
        self.tap_strip(
            Rect::new(x0 - half, y0 - half, x1 + half, y0 + half),
            implant,
        );
        self.tap_strip(
            Rect::new(x0 - half, y1 - half, x1 + half, y1 + half),
            implant,
        );
        self.tap_strip(
            Rect::new(x0 - half, y0 + half, x0 + half, y1 - half),
            implant,
        );
        self.tap_strip(
            Rect::new(x1 - half, y0 + half, x1 + half, y1 - half),
            implant,
        );
    }
}

fn transform(placed: &Placed, rect: &Rect) -> Rect {
    let (x0, y0) = placed.orient.apply(placed.origin, rect.x0, rect.y0);
    let (x1, y1) = placed.orient.apply(placed.origin, rect.x1, rect.y1);
    Rect::new(x0, y0, x1, y1)
}

// FLOORPLAN
pub fn floorplan(leaves: Vec<Leaf>) -> Result<Ring, Error> {
    let stage = leaves.iter().position(|leaf| leaf.name == STAGE).unwrap();
    let enable = leaves.iter().position(|leaf| leaf.name == ENABLE).unwrap();
    let dummy = leaves.iter().position(|leaf| leaf.name == DUMMY).unwrap();
    for (index, other) in [(enable, ENABLE), (dummy, DUMMY)] {
        let leaf = &leaves[index];
        if leaf.vss_y != leaves[stage].vss_y || leaf.vdd_y != leaves[stage].vdd_y {
            return Err(error(
                other,
                format!(
                    "its rails at y = {} and {} nm do not line up with the stage's at {} and {} nm",
                    leaf.vss_y, leaf.vdd_y, leaves[stage].vss_y, leaves[stage].vdd_y
                ),
            ));
        }
    }
    let stage_width = leaves[stage].width;
    let enable_width = leaves[enable].width;
    let dummy_width = leaves[dummy].width;
    let vss_y = leaves[stage].vss_y;
    let vdd_y = leaves[stage].vdd_y;

    // Cell origin inside the rings
    let well_ring_x = IMPLANT + TAP_WIDTH + TAP_TO_WELL;
    let cell_x = well_ring_x + WELL_RING + WELL_SPACE;
    let cell_y = well_ring_x + WELL_RING + END_SPACE + CELL_IMPLANT;
    let left_dummy = cell_x + enable_width;
    let column_a = left_dummy + dummy_width;
    let column_b = column_a + stage_width;
    let right_dummy = column_b + stage_width;
    let cells_end = right_dummy + dummy_width;
    let turn_y = cell_y + 2 * vdd_y; // top row turned about the shared VDD rail

    let mut placed = Vec::new();
    let mut place = |instance: &str, leaf: usize, orient: Orient, origin: (i64, i64)| {
        placed.push(Placed {
            instance: instance.to_string(),
            leaf,
            orient,
            origin,
        });
    };
    place("XENABLE", enable, Orient::AsDrawn, (cell_x, cell_y));
    place("XDUMMY_BL", dummy, Orient::AsDrawn, (left_dummy, cell_y));
    place("XSTAGE1", stage, Orient::AsDrawn, (column_a, cell_y));
    place("XSTAGE4", stage, Orient::AsDrawn, (column_b, cell_y));
    place("XDUMMY_BR", dummy, Orient::MirrorX, (cells_end, cell_y));
    place("XDUMMY_TL", dummy, Orient::MirrorY, (left_dummy, turn_y));
    place("XSTAGE2", stage, Orient::Turned, (column_b, turn_y));
    place("XSTAGE3", stage, Orient::Turned, (right_dummy, turn_y));
    place("XDUMMY_TR", dummy, Orient::Turned, (cells_end, turn_y));

    check_overlaps(&leaves, &placed)?;

    let top = turn_y + CELL_IMPLANT + END_SPACE + WELL_RING + TAP_TO_WELL + TAP_WIDTH + IMPLANT;
    let right = cells_end + WELL_SPACE + WELL_RING + TAP_TO_WELL + TAP_WIDTH + IMPLANT;
    let mut ring = Ring {
        leaves,
        placed,
        shapes: Vec::new(),
        texts: Vec::new(),
        outline: Rect::new(0, 0, right, top),
        phase_length: BTreeMap::new(),
    };

    guard_ring(&mut ring);
    bridge_implants(
        &mut ring,
        &[left_dummy, column_a, column_b, right_dummy],
        &[column_a, column_b, right_dummy],
        (cell_y + vss_y, cell_y + vdd_y, turn_y - vss_y),
    );
    supplies(
        &mut ring,
        cell_x,
        cells_end,
        cell_y + vss_y,
        cell_y + vdd_y,
        turn_y - vss_y,
    );
    controls(&mut ring, left_dummy, right_dummy);
    phases(&mut ring, cell_y + vdd_y);
    Ok(ring)
}

fn check_overlaps(leaves: &[Leaf], placed: &[Placed]) -> Result<(), Error> {
    for (index, first) in placed.iter().enumerate() {
        let a = transform(first, &leaves[first.leaf].core());
        for second in &placed[index + 1..] {
            let b = transform(second, &leaves[second.leaf].core());
            if a.overlaps(&b) {
                return Err(error(
                    &first.instance,
                    format!("overlaps {} ({:?} against {:?} nm)", second.instance, a, b),
                ));
            }
        }
    }
    Ok(())
}

// GUARD RING
fn guard_ring(ring: &mut Ring) {
    let outline = ring.outline;
    let tap_centre = IMPLANT + TAP_WIDTH / 2;
    ring.tap_ring(
        Rect::new(
            outline.x0 + tap_centre,
            outline.y0 + tap_centre,
            outline.x1 - tap_centre,
            outline.y1 - tap_centre,
        ),
        PSDM,
    );

    let well_edge = IMPLANT + TAP_WIDTH + TAP_TO_WELL;
    let well = Rect::new(
        outline.x0 + well_edge,
        outline.y0 + well_edge,
        outline.x1 - well_edge,
        outline.y1 - well_edge,
    );
    let inner = Rect::new(
        well.x0 + WELL_RING,
        well.y0 + WELL_RING,
        well.x1 - WELL_RING,
        well.y1 - WELL_RING,
    );
    ring.add(NWELL, Rect::new(well.x0, well.y0, well.x1, inner.y0));
    ring.add(NWELL, Rect::new(well.x0, inner.y1, well.x1, well.y1));
    ring.add(NWELL, Rect::new(well.x0, inner.y0, inner.x0, inner.y1));
    ring.add(NWELL, Rect::new(inner.x1, inner.y0, well.x1, inner.y1));
    let centre = WELL_RING / 2;
    ring.tap_ring(
        Rect::new(
            well.x0 + centre,
            well.y0 + centre,
            well.x1 - centre,
            well.y1 - centre,
        ),
        NSDM,
    );
}

// IMPLANT BRIDGES
// Each leaf ends its rail's tap implant 0.055 um inside its edge, so two
// abutted leaves leave a 0.11 um gap that breaks the 0.38 um implant spacing.
// A bridge over every junction joins them.
fn bridge_implants(ring: &mut Ring, bottom: &[i64], top: &[i64], rails: (i64, i64, i64)) {
    let (vss_bottom, vdd, vss_top) = rails;
    let reach = TAP_WIDTH / 2 + IMPLANT;
    for &x in bottom {
        ring.add(
            PSDM,
            Rect::new(x - 300, vss_bottom - reach, x + 300, vss_bottom + reach),
        );
        ring.add(NSDM, Rect::new(x - 300, vdd - reach, x + 300, vdd + reach));
    }
    for &x in top {
        ring.add(
            PSDM,
            Rect::new(x - 300, vss_top - reach, x + 300, vss_top + reach),
        );
        ring.add(NSDM, Rect::new(x - 300, vdd - reach, x + 300, vdd + reach));
    }
}

// SUPPLIES
// Each VSS rail steps up to metal2 to cross the well ring into the tap ring.
fn supplies(ring: &mut Ring, cell_x: i64, cells_end: i64, vss_bottom: i64, vdd: i64, vss_top: i64) {
    let outline = ring.outline;
    let rail = ring.pin("XSTAGE1", "VSS");
    let half = (rail.y1 - rail.y0) / 2;
    let tap_x = IMPLANT + TAP_WIDTH / 2;
    let well_x = IMPLANT + TAP_WIDTH + TAP_TO_WELL + WELL_RING / 2;
    let left_tap = outline.x0 + tap_x;
    let right_tap = outline.x1 - tap_x;
    let left_well = outline.x0 + well_x;
    let right_well = outline.x1 - well_x;

    ring.add(MET1, Rect::new(left_well, vdd - half, cell_x, vdd + half));
    ring.add(
        MET1,
        Rect::new(cells_end, vdd - half, right_well, vdd + half),
    );

    let top_row_start = ring.pin("XDUMMY_TL", "VSS").x0;
    for (y, start) in [(vss_bottom, cell_x), (vss_top, top_row_start)] {
        for (end, tap, inward) in [(start, left_tap, 1), (cells_end, right_tap, -1)] {
            let step = end + inward * 400;
            ring.add(MET1, Rect::new(end, y - half, step, y + half));
            ring.via1(step, y);
            ring.via1(tap, y);
            ring.wire(MET2, 320, (tap.min(step), y), (tap.max(step), y));
        }
    }

    ring.label(
        "VSS",
        MET1,
        Rect::around(left_tap, outline.centre().1, 400, 400),
    );
    ring.label(
        "VDD",
        MET1,
        Rect::around(left_well, outline.centre().1, 400, 400),
    );
}

// CONTROLS
// TUNE joins its two rows over the right dummies, so that no other control
// runs beside it.
fn controls(ring: &mut Ring, left_dummy: i64, right_dummy: i64) {
    let bottom = ring.outline.y0;
    let lines = [
        ("R", "R", left_dummy, 0, true),
        ("ENI", "EN", left_dummy, 1, false),
        ("ENB", "ENB", left_dummy, 2, false),
        ("TUNE", "TUNE", right_dummy, 0, true),
    ];
    for (name, pin, start, k, to_edge) in lines {
        let x = start + MET3_PITCH / 2 + k * MET3_PITCH;
        let low = ring.pin_centre("XSTAGE1", pin).1;
        let high = ring.pin_centre("XSTAGE2", pin).1;
        ring.via2(x, low);
        ring.via2(x, high);
        let from = if to_edge { bottom } else { low };
        ring.wire(MET3, MET3_WIRE, (x, from), (x, high));
        if to_edge {
            edge_pin(ring, name, x);
        }
    }

    let (x, y) = ring.pin_centre("XENABLE", "EN");
    ring.via2(x, y);
    ring.wire(MET3, MET3_WIRE, (x, bottom), (x, y));
    edge_pin(ring, "EN", x);
}

// Pin at the bottom edge on a metal3 line
fn edge_pin(ring: &mut Ring, name: &str, x: i64) {
    let bottom = ring.outline.y0;
    ring.label(
        name,
        MET3,
        Rect::new(x - MET3_WIRE / 2, bottom, x + MET3_WIRE / 2, bottom + 500),
    );
}

// PHASES
// The shorter row hop of each pair is moved out until both wires are equally
// long, because PH[k] and PH[k+4] must carry the same load.
fn phases(ring: &mut Ring, jog_y: i64) {
    let stages = 4;
    let output = |k: u32, positive: bool| -> (String, &'static str) {
        (format!("XSTAGE{k}"), if positive { "OUTP" } else { "OUTN" })
    };
    // Stage k's outputs feed stage k + 1, and stage 4 closes the ring crossed
    let input = |k: u32, positive: bool| -> (String, &'static str) {
        if k == stages {
            ("XSTAGE1".to_string(), if positive { "INN" } else { "INP" })
        } else {
            (
                format!("XSTAGE{}", k + 1),
                if positive { "INP" } else { "INN" },
            )
        }
    };

    // Column hops
    for k in [1, 3] {
        for positive in [true, false] {
            let (from_cell, from_pin) = output(k, positive);
            let (to_cell, to_pin) = input(k, positive);
            let from = ring.pin_centre(&from_cell, from_pin);
            let to = ring.pin_centre(&to_cell, to_pin);
            ring.via2(from.0, from.1);
            ring.via2(to.0, to.1);
            ring.wire(MET3, MET3_WIRE, from, (from.0, jog_y));
            ring.wire(MET3, MET3_WIRE, (from.0, jog_y), (to.0, jog_y));
            ring.wire(MET3, MET3_WIRE, (to.0, jog_y), to);
            let name = phase(if positive { k - 1 } else { k - 1 + stages });
            let length = (from.1 - jog_y).abs() + (from.0 - to.0).abs() + (to.1 - jog_y).abs();
            ring.phase_length.insert(name.clone(), length);
            ring.label(
                &name,
                MET3,
                Rect::around((from.0 + to.0) / 2, jog_y, 300, 300),
            );
        }
    }

    // Row hops
    for k in [2, 4] {
        let mut pairs = Vec::new();
        for positive in [true, false] {
            let (from_cell, from_pin) = output(k, positive);
            let (to_cell, to_pin) = input(k, positive);
            let from = ring.pin_centre(&from_cell, from_pin);
            let to = ring.pin_centre(&to_cell, to_pin);
            pairs.push((positive, from, to));
        }
        // Track side of the row
        let row_y = pairs[0].1 .1;
        let direction = if k == 2 { 1 } else { -1 };
        let spans: Vec<i64> = pairs
            .iter()
            .map(|(_, from, to)| (from.0 - to.0).abs())
            .collect();
        let longest = spans[0].max(spans[1]);
        for (index, (positive, from, to)) in pairs.iter().enumerate() {
            // Shorter wire padded on the far side
            let longer = spans[index] == longest && (spans[0] != spans[1] || index == 0);
            let offset = if longer {
                direction * TRACK_CLEAR
            } else {
                -direction * (TRACK_CLEAR + (longest - spans[index]) / 2)
            };
            let track = row_y + offset;
            ring.wire(MET2, MET2_WIRE, *from, (from.0, track));
            ring.wire(MET2, MET2_WIRE, (from.0, track), (to.0, track));
            ring.wire(MET2, MET2_WIRE, (to.0, track), *to);
            let name = phase(if *positive { k - 1 } else { k - 1 + stages });
            ring.phase_length
                .insert(name.clone(), 2 * offset.abs() + spans[index]);
            let middle = (from.0 + to.0) / 2;
            ring.label(&name, MET2, Rect::around(middle, track, 140, 140));
        }
    }
}

// OUTPUT
pub fn library(ring: &Ring) -> GdsLibrary {
    let mut library = GdsLibrary::new(TOP);
    for leaf in &ring.leaves {
        library.units = leaf.library.units.clone();
        for structure in &leaf.library.structs {
            if !library
                .structs
                .iter()
                .any(|known| known.name == structure.name)
            {
                library.structs.push(structure.clone());
            }
        }
    }

    let mut top = GdsStruct::new(TOP);
    for placed in &ring.placed {
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: ring.leaves[placed.leaf].name.clone(),
            xy: point(placed.origin.0, placed.origin.1),
            strans: placed.orient.strans(),
            ..Default::default()
        }));
    }
    for (layer, rect) in &ring.shapes {
        top.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: layer.0,
            datatype: layer.1,
            xy: vec![
                point(rect.x0, rect.y0),
                point(rect.x1, rect.y0),
                point(rect.x1, rect.y1),
                point(rect.x0, rect.y1),
                point(rect.x0, rect.y0),
            ],
            ..Default::default()
        }));
    }
    for (text, layer, (x, y)) in &ring.texts {
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: text.clone(),
            layer: layer.0,
            texttype: layer.1,
            xy: point(*x, *y),
            ..Default::default()
        }));
    }
    library.structs.push(top);
    library
}

fn point(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

pub fn load_leaves(dir: &Path) -> Result<Vec<Leaf>, Error> {
    Ok(vec![
        Leaf::load(dir, STAGE, &STAGE_PINS)?,
        Leaf::load(dir, ENABLE, &ENABLE_PINS)?,
        Leaf::load(dir, DUMMY, &DUMMY_PINS)?,
    ])
}

/// Reads the leaves beside the output, places and wires the ring and writes it
pub fn run(design: &Design, out: &Path) -> Result<Ring, Error> {
    if design.stages != 4 {
        return Err(error(
            TOP,
            format!(
                "the floorplan places 4 stages, and the design has {}",
                design.stages
            ),
        ));
    }
    let dir: PathBuf = out.parent().map(Path::to_path_buf).unwrap_or_default();
    let ring = floorplan(load_leaves(&dir)?)?;
    let library = library(&ring);
    library
        .save(out)
        .map_err(|why| error(TOP, format!("cannot write {}: {why:?}", out.display())))?;
    Ok(ring)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn leaf(name: &str, width: i64) -> Leaf {
        let mut pins = BTreeMap::new();
        pins.insert("VSS".to_string(), Rect::new(0, 0, width, 480));
        pins.insert("VDD".to_string(), Rect::new(0, 9875, width, 10355));
        Leaf {
            name: name.to_string(),
            library: GdsLibrary::new(name),
            width,
            vss_y: 240,
            vdd_y: 10115,
            pins,
        }
    }

    fn at(instance: &str, leaf: usize, orient: Orient, origin: (i64, i64)) -> Placed {
        Placed {
            instance: instance.to_string(),
            leaf,
            orient,
            origin,
        }
    }

    #[test]
    fn orientations_move_a_corner_as_named() {
        let origin = (1000, 2000);
        assert_eq!(Orient::AsDrawn.apply(origin, 10, 20), (1010, 2020));
        assert_eq!(Orient::MirrorX.apply(origin, 10, 20), (990, 2020));
        assert_eq!(Orient::MirrorY.apply(origin, 10, 20), (1010, 1980));
        assert_eq!(Orient::Turned.apply(origin, 10, 20), (990, 1980));
    }

    // GDS reflects about the x axis before it rotates, so a mirror in x is a
    // reflection turned by 180 degrees
    #[test]
    fn strans_matches_each_orientation() {
        assert_eq!(Orient::AsDrawn.strans(), None);
        for (orient, reflected, angle) in [
            (Orient::MirrorX, true, 180.0),
            (Orient::MirrorY, true, 0.0),
            (Orient::Turned, false, 180.0),
        ] {
            let strans = orient.strans().unwrap();
            assert_eq!(strans.reflected, reflected, "{orient:?}");
            assert_eq!(strans.angle, Some(angle), "{orient:?}");
        }
    }

    #[test]
    fn abutting_cells_and_shared_rails_pass() {
        let leaves = vec![leaf("a", 5000)];
        let placed = vec![
            at("XA", 0, Orient::AsDrawn, (0, 0)),
            at("XB", 0, Orient::AsDrawn, (5000, 0)),
            at("XC", 0, Orient::Turned, (5000, 20230)),
        ];
        assert!(check_overlaps(&leaves, &placed).is_ok());
    }

    #[test]
    fn overlapping_cells_name_both() {
        let leaves = vec![leaf("a", 5000)];
        for (first, second) in [((0, 0), (4990, 0)), ((4990, 0), (0, 0))] {
            let placed = vec![
                at("XA", 0, Orient::AsDrawn, first),
                at("XB", 0, Orient::AsDrawn, second),
            ];
            let error = check_overlaps(&leaves, &placed).unwrap_err();
            assert_eq!(error.cell, "XA");
            assert!(error.message.starts_with("overlaps XB"), "{error}");
        }

        // A turned row that reaches 10 nm past the shared rail's centre line
        let placed = vec![
            at("XA", 0, Orient::AsDrawn, (0, 0)),
            at("XB", 0, Orient::Turned, (5000, 20220)),
        ];
        assert!(check_overlaps(&leaves, &placed).is_err());
    }
}
