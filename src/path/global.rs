use std::path::Path;

use super::chain::Chain;
use super::sigma::{
    combined, edges_text, file_name, kind_of, lines_text, ratio_text, timing_type, walk,
    waveform_line, Arc, Lookup,
};
use crate::char::measure::Edge;
use crate::liberty::scale::format_number;
use crate::liberty::unquote;
use crate::liberty::view::{Library, Table, Timing};
use crate::sigma::csv::{self, close, Global, GlobalChange, GlobalRow};

// multipliers in the report's table of shares
pub const LARGEST: usize = 5;

pub fn read_beside(library: &Path) -> Result<Global, String> {
    let path = csv::global_path(library);
    if !path.is_file() {
        return Err(format!(
            "{}: no global file beside {}, which kelt sigma --method sensitivity writes",
            path.display(),
            library.display()
        ));
    }
    csv::read_global_file(&path)
}

fn when_text(timing: &Timing) -> String {
    timing.when.as_deref().map(unquote).unwrap_or_default()
}

fn row_label(row: &GlobalRow) -> String {
    format!(
        "{} {} from {} {}{} {}",
        row.cell,
        row.pin,
        row.related_pin,
        row.timing_type,
        if row.when.is_empty() {
            String::new()
        } else {
            format!(" when {}", row.when)
        },
        row.edge.word()
    )
}

fn sigma_tables(timing: &Timing, edge: Edge) -> Vec<&Table> {
    let kinds = [
        kind_of("ocv_sigma_cell_EDGE", edge),
        kind_of("ocv_sigma_EDGE_transition", edge),
    ];
    timing
        .tables
        .iter()
        .filter(|table| kinds.contains(&table.kind))
        .collect()
}

fn index_text(index: &[f64], scale: f64) -> String {
    index
        .iter()
        .map(|value| format_number(value * scale, 6))
        .collect::<Vec<_>>()
        .join(", ")
}

// Every row must name a timing group of the library with ocv_sigma tables of its edge, at a slew
// and a load on the indices of each of them.
pub fn check(global: &Global, library: &Library, file: &str) -> Result<(), String> {
    for row in &global.rows {
        let place = format!("{}:{}", global.file, row.line);
        let cell = library
            .cell(&row.cell)
            .ok_or_else(|| format!("{place}: {file} has no cell {}", row.cell))?;
        let pin = cell
            .pin(&row.pin)
            .ok_or_else(|| format!("{place}: {file} has no pin {} of {}", row.pin, row.cell))?;
        let timing = pin
            .timings
            .iter()
            .find(|timing| {
                unquote(&timing.related_pin) == row.related_pin
                    && timing_type(timing) == row.timing_type
                    && when_text(timing) == row.when
            })
            .ok_or_else(|| format!("{place}: {file} has no timing group {}", row_label(row)))?;
        let tables = sigma_tables(timing, row.edge);
        if tables.is_empty() {
            return Err(format!(
                "{place}: {file} has no ocv_sigma table in the timing group {} at line {}",
                row_label(row),
                timing.line
            ));
        }
        for table in tables {
            let axes = [
                (&table.index_1, row.slew, "slew", "index_1", 1e9, "ns"),
                (&table.index_2, row.load, "load", "index_2", 1e12, "pF"),
            ];
            for (index, value, name, axis, scale, unit) in axes {
                if !index.iter().any(|point| close(*point, value)) {
                    return Err(format!(
                        "{place}: {name} {} {unit} is not on {axis} of {}{} at line {} of {file}, which holds {} {unit}",
                        format_number(value * scale, 6),
                        table.kind,
                        table
                            .sigma_type
                            .as_deref()
                            .map(|sigma_type| format!(" {}", unquote(sigma_type)))
                            .unwrap_or_default(),
                        table.line,
                        index_text(index, scale)
                    ));
                }
            }
        }
    }
    Ok(())
}

fn zero() -> GlobalChange {
    GlobalChange {
        delay_plus: 0.0,
        delay_minus: 0.0,
        transition_plus: 0.0,
        transition_minus: 0.0,
    }
}

// The changes of one arc for every multiplier, interpolated bilinearly between the rows of its
// group and edge, which must form a grid, and extrapolated linearly beyond it. A multiplier that
// the group left out changes nothing. The lines read come with them.
pub fn changes(
    arc: &Arc,
    global: &Global,
    slew: f64,
    load: f64,
) -> Result<(Vec<GlobalChange>, Vec<usize>), String> {
    let grid = arc.grid(
        &global.file,
        &global.rows,
        |value| format_number(value, 6),
        |first, row| {
            Err(format!(
                "{}:{}: a second row for {} at its point, first at line {}",
                global.file,
                row.line,
                arc.label(),
                first.line
            ))
        },
    )?;
    let rows = &grid.rows;

    let mut result = Vec::new();
    for (p, multiplier) in global.multipliers.iter().enumerate() {
        let kept: Vec<&GlobalRow> = rows
            .iter()
            .copied()
            .filter(|row| row.changes[p].is_some())
            .collect();
        if kept.is_empty() {
            result.push(zero());
            continue;
        }
        if kept.len() < rows.len() {
            let left = rows
                .iter()
                .find(|row| row.changes[p].is_none())
                .expect("a row leaves it out");
            return Err(format!(
                "{}:{}: {} leaves out {multiplier}, which line {} of the same group keeps",
                global.file,
                left.line,
                arc.label(),
                kept[0].line
            ));
        }
        let at = |part: &dyn Fn(&GlobalChange) -> f64| {
            grid.lookup(
                |row| part(row.changes[p].as_ref().expect("kept")),
                slew,
                load,
            )
        };
        result.push(GlobalChange {
            delay_plus: at(&|change| change.delay_plus),
            delay_minus: at(&|change| change.delay_minus),
            transition_plus: at(&|change| change.transition_plus),
            transition_minus: at(&|change| change.transition_minus),
        });
    }
    Ok((result, grid.lines()))
}

fn root_sum_of_squares(values: impl Iterator<Item = f64>) -> f64 {
    values.map(|value| value * value).sum::<f64>().sqrt()
}

#[derive(Clone, Debug, PartialEq)]
pub struct GlobalStage {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub output: String,
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub slew: f64,
    pub load: f64,
    pub lookup: Lookup,
    // the next stage's delay slope to input slew, zero for the last stage
    pub next_slope: f64,
    // by multiplier of the global file
    pub changes: Vec<GlobalChange>,
    pub global_lines: Vec<usize>,
}

impl GlobalStage {
    // the stage's change of path delay at plus one sigma of multiplier p, its own delay's and
    // the next stage's through its transition
    pub fn plus(&self, p: usize) -> f64 {
        let change = &self.changes[p];
        change.delay_plus + self.next_slope * change.transition_plus
    }

    pub fn minus(&self, p: usize) -> f64 {
        let change = &self.changes[p];
        change.delay_minus + self.next_slope * change.transition_minus
    }

    // the mean of the plus change and the negated minus change
    pub fn share(&self, p: usize) -> f64 {
        (self.plus(p) - self.minus(p)) / 2.0
    }

    fn spread(&self, side: impl Fn(&GlobalChange) -> (f64, f64)) -> f64 {
        let (early, late): (Vec<f64>, Vec<f64>) = self.changes.iter().map(side).unzip();
        combined(
            root_sum_of_squares(early.into_iter()),
            root_sum_of_squares(late.into_iter()),
        )
    }

    pub fn delay_sigma(&self) -> f64 {
        self.spread(|change| (change.delay_minus, change.delay_plus))
    }

    pub fn slew_term(&self) -> f64 {
        let slope = self.next_slope;
        self.spread(|change| {
            (
                slope * change.transition_minus,
                slope * change.transition_plus,
            )
        })
    }

    pub fn sigma(&self) -> f64 {
        let slope = self.next_slope;
        self.spread(|change| {
            (
                change.delay_minus + slope * change.transition_minus,
                change.delay_plus + slope * change.transition_plus,
            )
        })
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct GlobalSigma {
    pub chain_file: String,
    pub library: String,
    pub global: String,
    pub multipliers: Vec<String>,
    pub input_edge: Edge,
    pub input_slew: f64,
    pub stages: Vec<GlobalStage>,
    // line of the library's normalized_driver_waveform, None for straight ramps
    pub waveform_line: Option<usize>,
}

impl GlobalSigma {
    pub fn mean(&self) -> f64 {
        self.stages.iter().map(|stage| stage.lookup.delay).sum()
    }

    // The path's change for multiplier p, the stages summed because one draw moves them all.
    pub fn plus(&self, p: usize) -> f64 {
        self.stages.iter().map(|stage| stage.plus(p)).sum()
    }

    pub fn minus(&self, p: usize) -> f64 {
        self.stages.iter().map(|stage| stage.minus(p)).sum()
    }

    pub fn share(&self, p: usize) -> f64 {
        (self.plus(p) - self.minus(p)) / 2.0
    }

    // multiplier p's part of the path variance, whose sum over p is the path sigma squared
    pub fn variance(&self, p: usize) -> f64 {
        (self.plus(p).powi(2) + self.minus(p).powi(2)) / 2.0
    }

    fn count(&self) -> usize {
        self.multipliers.len()
    }

    pub fn late(&self) -> f64 {
        root_sum_of_squares((0..self.count()).map(|p| self.plus(p)))
    }

    pub fn early(&self) -> f64 {
        root_sum_of_squares((0..self.count()).map(|p| self.minus(p)))
    }

    pub fn sigma(&self) -> f64 {
        combined(self.early(), self.late())
    }

    pub fn late_without_slew(&self) -> f64 {
        root_sum_of_squares((0..self.count()).map(|p| {
            self.stages
                .iter()
                .map(|stage| stage.changes[p].delay_plus)
                .sum()
        }))
    }

    pub fn early_without_slew(&self) -> f64 {
        root_sum_of_squares((0..self.count()).map(|p| {
            self.stages
                .iter()
                .map(|stage| stage.changes[p].delay_minus)
                .sum()
        }))
    }

    pub fn sigma_without_slew(&self) -> f64 {
        combined(self.early_without_slew(), self.late_without_slew())
    }

    // the multipliers of the largest path variance, largest first, the earlier in the file first
    // where two are equal
    pub fn largest(&self, count: usize) -> Vec<usize> {
        let mut order: Vec<usize> = (0..self.count()).collect();
        order.sort_by(|a, b| self.variance(*b).total_cmp(&self.variance(*a)));
        order.truncate(count);
        order
    }
}

pub fn global_sigma(
    library: &Library,
    file: &str,
    global: &Global,
    chain: &Chain,
    input_edge: Edge,
    input_slew: f64,
) -> Result<GlobalSigma, String> {
    check(global, library, file)?;
    let mut stages = Vec::new();
    for stage in walk(library, file, chain, input_edge, input_slew)? {
        let (changes, global_lines) = changes(&stage.arc, global, stage.slew, stage.load)
            .map_err(|message| stage.at(message))?;
        stages.push(GlobalStage {
            instance: stage.instance,
            cell: stage.cell,
            input: stage.input,
            output: stage.output,
            input_edge: stage.input_edge,
            output_edge: stage.output_edge,
            slew: stage.slew,
            load: stage.load,
            lookup: stage.lookup,
            next_slope: stage.next_slope,
            changes,
            global_lines,
        });
    }
    Ok(GlobalSigma {
        chain_file: chain.file.clone(),
        library: file.to_string(),
        global: global.file.clone(),
        multipliers: global.multipliers.clone(),
        input_edge,
        input_slew,
        stages,
        waveform_line: waveform_line(library),
    })
}

pub fn report(analysis: &GlobalSigma) -> String {
    let mut text = format!(
        "library           {}\nglobal file       {}\nchain             {}\ninput             {} at {:.6} ns\ninput edges       {}\nvariation         global, {} multipliers, the stages' changes summed multiplier by multiplier\n\n",
        analysis.library,
        analysis.global,
        analysis.chain_file,
        analysis.input_edge.word(),
        analysis.input_slew * 1e9,
        edges_text(analysis.waveform_line),
        analysis.multipliers.len()
    );
    text.push_str(
        "stage  cell              arc         edges      slew ns   load fF  delay ps  trans ps  next slope\n",
    );
    for stage in &analysis.stages {
        text.push_str(&format!(
            "{:<6} {:<17} {:<11} {:<10} {:>7.4} {:>9.3} {:>9.3} {:>9.3} {:>11.4}\n",
            stage.instance,
            stage.cell,
            format!("{} to {}", stage.input, stage.output),
            format!("{} {}", stage.input_edge.word(), stage.output_edge.word()),
            stage.slew * 1e9,
            stage.load * 1e15,
            stage.lookup.delay * 1e12,
            stage.lookup.transition * 1e12,
            stage.next_slope
        ));
    }

    let largest = analysis.largest(LARGEST);
    let width = largest
        .iter()
        .map(|p| analysis.multipliers[*p].len())
        .max()
        .unwrap_or(0)
        .max("multiplier".len());
    text.push_str(&format!(
        "\nlargest multipliers, each stage's change in ps as the mean of its plus change and its negated minus change\n{:<width$}",
        "multiplier"
    ));
    for stage in &analysis.stages {
        text.push_str(&format!(" {:>9}", stage.instance));
    }
    text.push_str("      path  share of variance\n");
    let variance = analysis.sigma().powi(2);
    for p in &largest {
        text.push_str(&format!("{:<width$}", analysis.multipliers[*p]));
        for stage in &analysis.stages {
            text.push_str(&format!(" {:>9.4}", stage.share(*p) * 1e12));
        }
        let share = if variance > 0.0 {
            format!("{:.2}%", 100.0 * analysis.variance(*p) / variance)
        } else {
            "none".to_string()
        };
        text.push_str(&format!(
            " {:>9.4} {:>18}\n",
            analysis.share(*p) * 1e12,
            share
        ));
    }

    text.push_str("\nglobal file lines read\n");
    for stage in &analysis.stages {
        text.push_str(&format!(
            "{:<6} {} lines {}\n",
            stage.instance,
            file_name(&analysis.global),
            lines_text(&stage.global_lines)
        ));
    }
    text.push_str(&format!(
        "\npath mean         {:.3} ps\nearly sigma       {:.4} ps\nlate sigma        {:.4} ps\npath sigma        {:.4} ps\nwithout slew term {:.4} ps, early {:.4} ps and late {:.4} ps\nsigma over mean   {}\n",
        analysis.mean() * 1e12,
        analysis.early() * 1e12,
        analysis.late() * 1e12,
        analysis.sigma() * 1e12,
        analysis.sigma_without_slew() * 1e12,
        analysis.early_without_slew() * 1e12,
        analysis.late_without_slew() * 1e12,
        ratio_text(analysis.sigma(), analysis.mean())
    ));
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::path::sigma::tests::{arc, group, LOADS, SHUFFLED, SLEWS};

    fn near(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs().max(1e-12)
    }

    fn change(values: [f64; 4]) -> Option<GlobalChange> {
        Some(GlobalChange {
            delay_plus: values[0],
            delay_minus: values[1],
            transition_plus: values[2],
            transition_minus: values[3],
        })
    }

    fn row(line: usize, slew: f64, load: f64, changes: Vec<Option<GlobalChange>>) -> GlobalRow {
        GlobalRow {
            line,
            cell: "c".to_string(),
            pin: "Y".to_string(),
            related_pin: "A".to_string(),
            timing_type: "combinational".to_string(),
            when: String::new(),
            edge: Edge::Fall,
            slew,
            load,
            delay: 10e-12,
            transition: 8e-12,
            changes,
        }
    }

    fn global(rows: Vec<GlobalRow>) -> Global {
        Global {
            file: "x.global.csv".to_string(),
            multipliers: vec!["first".to_string(), "second".to_string()],
            rows,
        }
    }

    // every point of the grid different, and each of the four parts a different multiple of it
    const VALUES: [[f64; 3]; 3] = [[1.0, 2.0, 3.5], [3.0, 4.5, 5.0], [5.5, 7.0, 9.0]];
    const PARTS: [f64; 4] = [1e-12, -0.9e-12, 0.4e-12, -0.3e-12];

    fn grid_rows() -> Vec<GlobalRow> {
        let mut rows = Vec::new();
        for (i, j) in SHUFFLED {
            let value = VALUES[i][j];
            let parts = PARTS.map(|part| part * value);
            rows.push(row(
                rows.len() + 2,
                SLEWS[i],
                LOADS[j],
                vec![change(parts), None],
            ));
        }
        let mut other = row(11, 1e-12, 10e-15, vec![change([1.0; 4]), None]);
        other.edge = Edge::Rise;
        rows.push(other);
        rows
    }

    #[test]
    fn changes_between_the_rows_of_their_grid() {
        let group = group();
        let arc = arc(&group);
        let global = global(grid_rows());

        // the last interval of both axes, a quarter into the slews and half into the loads
        let (found, lines) = changes(&arc, &global, 2.5e-12, 30e-15).unwrap();
        let low = 4.5 + 0.5 * (5.0 - 4.5);
        let high = 7.0 + 0.5 * (9.0 - 7.0);
        let value = low + 0.25 * (high - low);
        assert!(near(found[0].delay_plus, PARTS[0] * value), "{found:?}");
        assert!(near(found[0].delay_minus, PARTS[1] * value), "{found:?}");
        assert!(
            near(found[0].transition_plus, PARTS[2] * value),
            "{found:?}"
        );
        assert!(
            near(found[0].transition_minus, PARTS[3] * value),
            "{found:?}"
        );
        assert_eq!(found[1], zero());
        assert_eq!(lines, (2..=10).collect::<Vec<_>>());

        // the first interval of both axes, three quarters into the slews and a tenth into the loads
        let (found, _) = changes(&arc, &global, 1.75e-12, 11e-15).unwrap();
        let low = 1.0 + 0.1 * (2.0 - 1.0);
        let high = 3.0 + 0.1 * (4.5 - 3.0);
        assert!(near(
            found[0].delay_plus,
            PARTS[0] * (low + 0.75 * (high - low))
        ));

        // beyond the grid the last intervals go on, unclamped
        let (found, _) = changes(&arc, &global, 6e-12, 40e-15).unwrap();
        assert!(near(
            found[0].delay_plus,
            PARTS[0] * (9.0 + 2.0 * 4.0 / 2.0)
        ));
        let (corner, _) = changes(&arc, &global, 4e-12, 10e-15).unwrap();
        assert!(near(corner[0].transition_minus, PARTS[3] * 5.5));
    }

    #[test]
    fn rows_that_do_not_form_a_grid_fail() {
        let group = group();
        let arc = arc(&group);

        let mut gap = grid_rows();
        gap.remove(3);
        let error = changes(&arc, &global(gap), 2e-12, 20e-15).unwrap_err();
        assert_eq!(
            error,
            "x.global.csv: the rows of c Y from A fall do not form a grid, none at 0.004 ns and 0.04 pF"
        );

        let mut twice = grid_rows();
        let mut again = twice[1].clone();
        again.line = 12;
        twice.push(again);
        let error = changes(&arc, &global(twice), 2e-12, 20e-15).unwrap_err();
        assert!(
            error.starts_with("x.global.csv:12: a second row for c Y from A fall"),
            "{error}"
        );

        let mut partly = grid_rows();
        partly[4].changes[0] = None;
        let error = changes(&arc, &global(partly), 2e-12, 20e-15).unwrap_err();
        assert_eq!(
            error,
            "x.global.csv:6: c Y from A fall leaves out first, which line 2 of the same group keeps"
        );

        let error = changes(&arc, &global(grid_rows()[9..].to_vec()), 2e-12, 20e-15).unwrap_err();
        assert_eq!(error, "x.global.csv: no row for c Y from A fall");
    }

    fn stage(instance: &str, next_slope: f64, changes: Vec<[f64; 4]>) -> GlobalStage {
        GlobalStage {
            instance: instance.to_string(),
            cell: "c".to_string(),
            input: "A".to_string(),
            output: "Y".to_string(),
            input_edge: Edge::Rise,
            output_edge: Edge::Fall,
            slew: 1e-11,
            load: 1e-15,
            lookup: Lookup {
                delay: 50.0,
                transition: 20.0,
                delay_sigma: 1.0,
                transition_sigma: 1.0,
                tables: Vec::new(),
            },
            next_slope,
            changes: changes
                .into_iter()
                .map(|values| change(values).unwrap())
                .collect(),
            global_lines: vec![2],
        }
    }

    fn path(multipliers: &[&str], stages: Vec<GlobalStage>) -> GlobalSigma {
        GlobalSigma {
            chain_file: "x.chain".to_string(),
            library: "x.lib".to_string(),
            global: "x.global.csv".to_string(),
            multipliers: multipliers.iter().map(|name| name.to_string()).collect(),
            input_edge: Edge::Rise,
            input_slew: 1e-11,
            stages,
            waveform_line: None,
        }
    }

    #[test]
    fn stages_summed_before_the_root_sum_of_squares() {
        // first: stage u1 plus 2 + 0.5 * 2 = 3 and minus -1.5 + 0.5 * -2 = -2.5, stage u2 plus -1
        // and minus 1, so the path moves 2 and -1.5
        // second: u1 plus 0 + 0.5 * 4 = 2 and minus 0 + 0.5 * -2 = -1, u2 plus 2 and minus -2, so
        // the path moves 4 and -3
        let analysis = path(
            &["first", "second"],
            vec![
                stage(
                    "u1",
                    0.5,
                    vec![[2.0, -1.5, 2.0, -2.0], [0.0, 0.0, 4.0, -2.0]],
                ),
                stage(
                    "u2",
                    0.0,
                    vec![[-1.0, 1.0, 9.0, -9.0], [2.0, -2.0, 1.0, -1.0]],
                ),
            ],
        );
        assert!(near(analysis.plus(0), 2.0));
        assert!(near(analysis.minus(0), -1.5));
        assert!(near(analysis.share(0), 1.75));
        assert!(near(analysis.stages[0].share(1), 1.5));
        // late sqrt(2^2 + 4^2), early sqrt(1.5^2 + 3^2)
        assert!(near(analysis.late(), 20f64.sqrt()));
        assert!(near(analysis.early(), 11.25f64.sqrt()));
        assert!(near(analysis.sigma(), ((20.0 + 11.25) / 2.0f64).sqrt()));
        // without the slew term: late sqrt(1^2 + 2^2), early sqrt(0.5^2 + 2^2)
        assert!(near(analysis.late_without_slew(), 5f64.sqrt()));
        assert!(near(analysis.early_without_slew(), 4.25f64.sqrt()));
        // u1 alone: delay late sqrt(2^2 + 0) and early sqrt(1.5^2), slew term late
        // sqrt(1^2 + 2^2) and early sqrt(1^2 + 1^2), stage late sqrt(3^2 + 2^2) and early
        // sqrt(2.5^2 + 1^2)
        let u1 = &analysis.stages[0];
        assert!(near(u1.delay_sigma(), ((4.0 + 2.25) / 2.0f64).sqrt()));
        assert!(near(u1.slew_term(), ((5.0 + 2.0) / 2.0f64).sqrt()));
        assert!(near(u1.sigma(), ((13.0 + 7.25) / 2.0f64).sqrt()));
        // the variances 3.125 and 12.5 add up to the path sigma squared
        assert!(near(
            analysis.variance(0) + analysis.variance(1),
            analysis.sigma().powi(2)
        ));
    }

    #[test]
    fn largest_multipliers_in_both_orders() {
        let small = [1.0, -1.0, 0.0, 0.0];
        let large = [3.0, -2.0, 0.0, 0.0];
        let forward = path(
            &["small", "large"],
            vec![stage("u1", 0.0, vec![small, large])],
        );
        assert_eq!(forward.largest(5), vec![1, 0]);
        let backward = path(
            &["large", "small"],
            vec![stage("u1", 0.0, vec![large, small])],
        );
        assert_eq!(backward.largest(5), vec![0, 1]);
        assert_eq!(backward.largest(1), vec![0]);
        // equal variances keep the file's order
        let equal = path(
            &["a", "b"],
            vec![stage("u1", 0.0, vec![small, [-1.0, 1.0, 0.0, 0.0]])],
        );
        assert_eq!(equal.largest(5), vec![0, 1]);
        let six = path(
            &["a", "b", "c", "d", "e", "f"],
            vec![stage(
                "u1",
                0.0,
                (1..=6).map(|k| [k as f64, 0.0, 0.0, 0.0]).collect(),
            )],
        );
        assert_eq!(six.largest(LARGEST), vec![5, 4, 3, 2, 1]);
    }

    fn small_library() -> (Library, String) {
        let file = concat!(
            env!("CARGO_MANIFEST_DIR"),
            "/tests/cases/pathsigma_global/small.lib"
        );
        let doc = crate::liberty::read(Path::new(file)).unwrap();
        (
            crate::liberty::library(&doc, file).unwrap(),
            file.to_string(),
        )
    }

    fn small_row(edge: Edge, slew: f64, load: f64) -> GlobalRow {
        GlobalRow {
            cell: "inv".to_string(),
            edge,
            ..row(7, slew, load, vec![change([1e-12; 4]), None])
        }
    }

    #[test]
    fn rows_checked_against_the_library() {
        let (library, file) = small_library();
        let check_one = |row: GlobalRow| check(&global(vec![row]), &library, &file);

        assert!(check_one(small_row(Edge::Rise, 0.1e-9, 0.05e-12)).is_ok());
        assert!(check_one(small_row(Edge::Rise, 0.1e-9 * (1.0 + 5e-10), 0.001e-12)).is_ok());
        let error = check_one(small_row(Edge::Rise, 0.1e-9 * (1.0 + 2e-9), 0.001e-12)).unwrap_err();
        assert!(
            error.starts_with(
                "x.global.csv:7: slew 0.1 ns is not on index_1 of ocv_sigma_cell_rise early at line 44 of "
            ),
            "{error}"
        );
        assert!(error.ends_with("which holds 0.02, 0.1 ns"), "{error}");

        // ocv_sigma_rise_transition early holds 0.005 pF where the other tables hold 0.01 pF
        let error = check_one(small_row(Edge::Rise, 0.02e-9, 0.01e-12)).unwrap_err();
        assert!(
            error.contains("load 0.01 pF is not on index_2 of ocv_sigma_rise_transition early"),
            "{error}"
        );
        let error = check_one(small_row(Edge::Rise, 0.02e-9, 0.005e-12)).unwrap_err();
        assert!(
            error.contains("load 0.005 pF is not on index_2 of ocv_sigma_cell_rise early"),
            "{error}"
        );

        let error = check_one(small_row(Edge::Fall, 0.02e-9, 0.001e-12)).unwrap_err();
        assert!(
            error.starts_with("x.global.csv:7: ")
                && error.ends_with(
                    "has no ocv_sigma table in the timing group inv Y from A combinational fall at line 30"
                ),
            "{error}"
        );
        let error = check_one(GlobalRow {
            cell: "nand".to_string(),
            ..small_row(Edge::Rise, 0.02e-9, 0.001e-12)
        })
        .unwrap_err();
        assert!(error.ends_with("small.lib has no cell nand"), "{error}");
        let error = check_one(GlobalRow {
            pin: "Z".to_string(),
            ..small_row(Edge::Rise, 0.02e-9, 0.001e-12)
        })
        .unwrap_err();
        assert!(error.ends_with("has no pin Z of inv"), "{error}");
        let error = check_one(GlobalRow {
            when: "B".to_string(),
            ..small_row(Edge::Rise, 0.02e-9, 0.001e-12)
        })
        .unwrap_err();
        assert!(
            error.ends_with("has no timing group inv Y from A combinational when B rise"),
            "{error}"
        );
        let error = check_one(GlobalRow {
            timing_type: "rising_edge".to_string(),
            ..small_row(Edge::Rise, 0.02e-9, 0.001e-12)
        })
        .unwrap_err();
        assert!(
            error.ends_with("has no timing group inv Y from A rising_edge rise"),
            "{error}"
        );
    }
}
