use std::fmt::Write as _;

use crate::error::Result;
use crate::fail;
use crate::flavour::ladder::{BIASES, Corner, LADDER};
use crate::osc::Row;
use crate::report::matrix::{COLOURS, escaped, number, tick_step};

pub const FOLDER: &str = "rings";

// one ring that passed, at its rung and bias
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub corner: Corner,
    pub frequency: f64,
    pub current: f64,
}

pub fn points(cell: &str, rows: &[Row]) -> Result<Vec<Point>> {
    let mut points: Vec<Point> = Vec::new();
    for row in rows.iter().filter(|row| row.cell() == cell && row.passes()) {
        let corner = Corner::parse(&row.corner)?;
        if points.iter().any(|point| point.corner == corner) {
            fail!("{cell}: the ring at {} is given twice", row.corner);
        }
        for (name, value) in [("frequency", row.figures.frequency), ("current", row.figures.current)] {
            if !(value.is_finite() && value > 0.0) {
                fail!("{cell}: the ring at {} has a {name} of {value:e}", row.corner);
            }
        }
        points.push(Point { corner, frequency: row.figures.frequency, current: row.figures.current });
    }
    if points.is_empty() {
        fail!("{cell}: no ring passed, so its picture has nothing to plot");
    }
    Ok(points)
}

// the rungs of one bias in ladder order, broken where a ring is absent
pub fn runs(points: &[Point], bias_pct: u32, figure: fn(&Point) -> f64) -> Vec<Vec<(usize, f64)>> {
    let mut runs: Vec<Vec<(usize, f64)>> = vec![Vec::new()];
    for (index, flavour) in LADDER.iter().enumerate() {
        match points.iter().find(|point| point.corner.flavour == *flavour && point.corner.bias_pct == bias_pct) {
            Some(point) => runs.last_mut().expect("a run").push((index, figure(point))),
            None => runs.push(Vec::new()),
        }
    }
    runs.retain(|run| !run.is_empty());
    runs
}

struct Panel {
    id: &'static str,
    label: &'static str,
    scale: f64,
    figure: fn(&Point) -> f64,
}

fn frequency(point: &Point) -> f64 {
    point.frequency
}

fn current(point: &Point) -> f64 {
    point.current
}

const PANELS: [Panel; 2] = [
    Panel { id: "frequency", label: "frequency (GHz)", scale: 1e-9, figure: frequency },
    Panel { id: "current", label: "mean supply current (uA)", scale: 1e6, figure: current },
];

// the picture
const WIDTH: f64 = 760.0;
const LEFT: f64 = 90.0;
const RIGHT: f64 = 170.0;
const TOP: f64 = 80.0;
const PANEL_HEIGHT: f64 = 280.0;
const GAP: f64 = 70.0;
const BOTTOM: f64 = 60.0;
const HEIGHT: f64 = TOP + 2.0 * PANEL_HEIGHT + GAP + BOTTOM;

fn panel(text: &mut String, panel: &Panel, points: &[Point], top: f64) {
    let plot_width = WIDTH - LEFT - RIGHT;
    let bottom = top + PANEL_HEIGHT;
    let x = |index: usize| LEFT + (index as f64 + 0.5) / LADDER.len() as f64 * plot_width;

    // scale
    let values: Vec<f64> = points.iter().map(|point| (panel.figure)(point) * panel.scale).collect();
    let (least, most) = values.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(*value), high.max(*value)));
    let step = tick_step(most - least);
    let mut low = (least / step).floor() * step;
    let mut high = (most / step).ceil() * step;
    if high - low < step {
        low = (low - step).max(0.0);
        high += step;
    }
    let y = |value: f64| bottom - (value * panel.scale - low) / (high - low) * PANEL_HEIGHT;

    // grid and axes
    writeln!(text, "<g id=\"{}\">", panel.id).expect("string");
    let ticks = ((high - low) / step).round() as i64;
    for tick in 0..=ticks {
        let value = low + tick as f64 * step;
        let at = bottom - (value - low) / (high - low) * PANEL_HEIGHT;
        writeln!(text, "<line x1=\"{LEFT:.1}\" y1=\"{at:.1}\" x2=\"{:.1}\" y2=\"{at:.1}\" stroke=\"#dddddd\"/>", LEFT + plot_width).expect("string");
        writeln!(text, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">{}</text>", LEFT - 6.0, at + 4.0, number(value)).expect("string");
    }
    for (index, flavour) in LADDER.iter().enumerate() {
        writeln!(text, "<line x1=\"{0:.1}\" y1=\"{top:.1}\" x2=\"{0:.1}\" y2=\"{bottom:.1}\" stroke=\"#eeeeee\"/>", x(index)).expect("string");
        writeln!(text, "<line x1=\"{0:.1}\" y1=\"{bottom:.1}\" x2=\"{0:.1}\" y2=\"{1:.1}\" stroke=\"black\"/>", x(index), bottom + 5.0).expect("string");
        writeln!(text, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{}</text>", x(index), bottom + 20.0, flavour.name().to_ascii_uppercase()).expect("string");
    }
    writeln!(text, "<line x1=\"{LEFT:.1}\" y1=\"{bottom:.1}\" x2=\"{:.1}\" y2=\"{bottom:.1}\" stroke=\"black\"/>", LEFT + plot_width).expect("string");
    writeln!(text, "<line x1=\"{LEFT:.1}\" y1=\"{top:.1}\" x2=\"{LEFT:.1}\" y2=\"{bottom:.1}\" stroke=\"black\"/>").expect("string");
    writeln!(text, "<text x=\"22\" y=\"{0:.1}\" text-anchor=\"middle\" transform=\"rotate(-90 22 {0:.1})\">{1}</text>", top + PANEL_HEIGHT / 2.0, panel.label).expect("string");

    // one line a bias
    for (index, bias) in BIASES.iter().enumerate() {
        let colour = COLOURS[index % COLOURS.len()];
        let runs = runs(points, *bias, panel.figure);
        for run in runs.iter().filter(|run| run.len() > 1) {
            let coordinates: Vec<String> = run.iter().map(|(rung, value)| format!("{:.1},{:.1}", x(*rung), y(*value))).collect();
            writeln!(text, "<polyline points=\"{}\" fill=\"none\" stroke=\"{colour}\" stroke-width=\"1.5\"/>", coordinates.join(" ")).expect("string");
        }
        for (rung, value) in runs.iter().flatten() {
            writeln!(text, "<circle cx=\"{:.1}\" cy=\"{:.1}\" r=\"3\" fill=\"{colour}\"/>", x(*rung), y(*value)).expect("string");
        }
    }
    writeln!(text, "</g>").expect("string");
}

pub fn svg(cell: &str, rows: &[Row]) -> Result<String> {
    let points = points(cell, rows)?;
    let plot_width = WIDTH - LEFT - RIGHT;

    let mut text = String::new();
    writeln!(
        text,
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{WIDTH}\" height=\"{HEIGHT}\" viewBox=\"0 0 {WIDTH} {HEIGHT}\" font-family=\"sans-serif\" font-size=\"12\">"
    )
    .expect("string");
    writeln!(text, "<rect width=\"{WIDTH}\" height=\"{HEIGHT}\" fill=\"white\"/>").expect("string");

    // title
    writeln!(
        text,
        "<text x=\"{:.1}\" y=\"26\" text-anchor=\"middle\" font-size=\"16\" font-weight=\"bold\">{}: ring frequency and current against rung</text>",
        LEFT + plot_width / 2.0,
        escaped(cell)
    )
    .expect("string");
    writeln!(
        text,
        "<text x=\"{:.1}\" y=\"48\" text-anchor=\"middle\" fill=\"#555555\">{} of {} rings passed, one line a bias, a gap where a ring was not run or missed</text>",
        LEFT + plot_width / 2.0,
        points.len(),
        LADDER.len() * BIASES.len()
    )
    .expect("string");

    // panels
    for (index, found) in PANELS.iter().enumerate() {
        panel(&mut text, found, &points, TOP + index as f64 * (PANEL_HEIGHT + GAP));
    }
    writeln!(text, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">rung</text>", LEFT + plot_width / 2.0, HEIGHT - 14.0).expect("string");

    // legend
    for (index, bias) in BIASES.iter().enumerate() {
        let colour = COLOURS[index % COLOURS.len()];
        let legend = TOP + 20.0 * index as f64;
        writeln!(text, "<line x1=\"{0:.1}\" y1=\"{legend:.1}\" x2=\"{1:.1}\" y2=\"{legend:.1}\" stroke=\"{colour}\" stroke-width=\"2\"/>", LEFT + plot_width + 20.0, LEFT + plot_width + 44.0).expect("string");
        writeln!(text, "<text x=\"{:.1}\" y=\"{:.1}\">b{bias:02}, {bias}% longer</text>", LEFT + plot_width + 50.0, legend + 4.0).expect("string");
    }
    writeln!(text, "</svg>").expect("string");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::osc::tests::{row, row_drawing};

    const CELL: &str = "sky130_fd_sc_hd__nand2_1";

    // every value differs, and neither figure runs in rung order
    fn rows() -> Vec<Row> {
        let mut rows = Vec::new();
        for (rung, flavour) in LADDER.iter().enumerate() {
            for (bias, bias_pct) in BIASES.iter().enumerate() {
                let corner = Corner { flavour: *flavour, bias_pct: *bias_pct }.name();
                let order = ((rung * 3) % 7) as f64;
                let frequency = 1e9 * (1.0 + order * 0.1 + bias as f64 * 0.013);
                let current = 1e-4 * (2.0 - ((rung * 5) % 7) as f64 * 0.1 - bias as f64 * 0.017);
                let mut made = row_drawing(CELL, &corner, 1e9 / frequency, current);
                made.figures.frequency = frequency;
                made.figures.current = current;
                rows.push(made);
            }
        }
        rows
    }

    // the polylines of one panel by colour, each as its points
    fn polylines<'a>(text: &'a str, id: &str) -> Vec<(&'a str, Vec<(f64, f64)>)> {
        let start = text.find(&format!("<g id=\"{id}\">")).unwrap();
        let end = start + text[start..].find("</g>").unwrap();
        text[start..end]
            .lines()
            .filter_map(|line| line.strip_prefix("<polyline points=\""))
            .map(|line| {
                let (coordinates, rest) = line.split_once('"').unwrap();
                let colour = rest.split("stroke=\"").nth(1).unwrap().split('"').next().unwrap();
                let points = coordinates
                    .split(' ')
                    .map(|pair| {
                        let (x, y) = pair.split_once(',').unwrap();
                        (x.parse().unwrap(), y.parse().unwrap())
                    })
                    .collect();
                (colour, points)
            })
            .collect()
    }

    #[test]
    fn one_line_a_bias_in_rung_order() {
        let rows = rows();
        let made = points_of(&rows);
        let text = svg(CELL, &rows).unwrap();
        for (id, figure) in [("frequency", frequency as fn(&Point) -> f64), ("current", current)] {
            let lines = polylines(&text, id);
            assert_eq!(lines.len(), BIASES.len(), "{id}");
            for (index, bias_pct) in BIASES.iter().enumerate() {
                let (colour, points) = &lines[index];
                assert_eq!(*colour, COLOURS[index]);
                assert_eq!(points.len(), LADDER.len(), "{id} b{bias_pct:02}");
                assert!(points.windows(2).all(|pair| pair[1].0 > pair[0].0), "{id}: {points:?}");

                // a larger value stands higher, so the heights order the rungs as their values do
                let values: Vec<f64> = LADDER
                    .iter()
                    .map(|flavour| {
                        figure(made.iter().find(|point| point.corner == Corner { flavour: *flavour, bias_pct: *bias_pct }).unwrap())
                    })
                    .collect();
                for first in 0..LADDER.len() {
                    for second in 0..LADDER.len() {
                        assert_eq!(values[first] > values[second], points[first].1 < points[second].1, "{id} b{bias_pct:02} rungs {first} and {second}");
                    }
                }
            }
        }
    }

    fn points_of(rows: &[Row]) -> Vec<Point> {
        points(CELL, rows).unwrap()
    }

    #[test]
    fn a_missing_ring_leaves_a_gap_and_not_a_zero() {
        let mut rows = rows();
        rows.retain(|row| row.corner != "tt_svt_b06");

        // a ring that missed its period bound is left out as well
        let late = rows.iter_mut().find(|row| row.corner == "tt_llvt_b10").unwrap();
        late.timed = row(CELL, "tt_llvt_b10", 1.2e9 / late.figures.frequency).timed;

        let text = svg(CELL, &rows).unwrap();
        assert!(text.contains(">33 of 35 rings passed,"), "{text}");
        for id in ["frequency", "current"] {
            let lines = polylines(&text, id);
            let counts: Vec<(&str, usize)> = lines.iter().map(|(colour, points)| (*colour, points.len())).collect();
            assert_eq!(counts, [(COLOURS[0], 7), (COLOURS[1], 7), (COLOURS[2], 3), (COLOURS[2], 3), (COLOURS[3], 7), (COLOURS[4], 6)], "{id}");
            let (before, after) = (&lines[2].1, &lines[3].1);
            let spacing = lines[0].1[1].0 - lines[0].1[0].0;
            assert!((after[0].0 - before[2].0 - 2.0 * spacing).abs() < 0.2, "{id}: {before:?} {after:?}");
        }
        let runs = runs(&points_of(&rows), 6, frequency);
        assert_eq!(runs.iter().map(|run| run.iter().map(|(rung, _)| *rung).collect::<Vec<_>>()).collect::<Vec<_>>(), [vec![0, 1, 2], vec![4, 5, 6]]);
        assert!(runs.iter().flatten().all(|(_, value)| *value > 0.0));
        assert_eq!(text.matches("<circle ").count(), 2 * 33);
    }

    #[test]
    fn a_cell_without_rings_or_with_a_garbled_ring_fails() {
        assert!(svg(CELL, &[]).unwrap_err().0.contains("no ring passed"));
        let mut others = rows();
        for row in &mut others {
            row.stage.tie = crate::osc::ring::tie("sky130_fd_sc_hd__inv_4").unwrap();
        }
        assert!(svg(CELL, &others).unwrap_err().0.contains("no ring passed"));
        let mut missed = rows();
        for row in &mut missed {
            row.timed = crate::osc::tests::row(CELL, "tt_svt_b00", 2e9 / row.figures.frequency).timed;
        }
        assert!(svg(CELL, &missed).unwrap_err().0.contains("no ring passed"));
        let mut garbled = rows();
        let corner = garbled[3].corner.clone();
        let sta_ns = garbled[3].timed.period() * 1e9;
        garbled[3] = row_drawing(CELL, &corner, sta_ns, -1e-4);
        garbled[3].figures.current = -1e-4;
        assert!(garbled[3].passes());
        assert!(svg(CELL, &garbled).unwrap_err().0.contains("has a current of -1e-4"), "{}", svg(CELL, &garbled).unwrap_err());
        let mut twice = rows();
        twice.push(twice[0].clone());
        assert!(svg(CELL, &twice).unwrap_err().0.contains("the ring at tt_llvt_b00 is given twice"));
        let mut unknown = rows();
        unknown[0].corner = "ss_svt_b00".to_string();
        assert!(svg(CELL, &unknown).is_err());
    }
}
