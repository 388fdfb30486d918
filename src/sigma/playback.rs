use std::path::{Path, PathBuf};

use super::csv::{close, local_path, read_local_file, sibling, Keyed, LocalRow};
use super::grid::PointKey;
use super::groups::{groups_of, Group};
use super::kit::{corner_of, KitViews};
use super::mc::Setup;
use super::runner::Runner;
use crate::char::measure::Edge;
use crate::liberty::scale::format_number;
use crate::liberty::{self, Statement};
use crate::spice::Simulator;

// The replayed correlation must lie within this many standard errors of the stored one.
pub const STANDARD_ERRORS: f64 = 3.0;
pub const PLAYBACK_SAMPLES: usize = 200;

// one point of one timing group and edge, as a row of the file beside the library names it
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub cell: String,
    pub related_pin: String,
    pub timing_type: String,
    pub when: Option<String>,
    pub edge: Edge,
    pub slew: f64,
    pub load: f64,
}

impl Point {
    pub fn holds(&self, row: &impl Keyed) -> bool {
        let key = row.point();
        key.cell == self.cell
            && key.related_pin == self.related_pin
            && key.timing_type == self.timing_type
            && key.when == self.when.as_deref().unwrap_or_default()
            && key.edge == self.edge
            && close(key.slew, self.slew)
            && close(key.load, self.load)
    }

    pub fn missing(&self) -> String {
        format!(
            "no row for {} from {} {}{} {} at {} ns and {} pF",
            self.cell,
            self.related_pin,
            self.timing_type,
            self.when
                .as_ref()
                .map(|when| format!(" when {when}"))
                .unwrap_or_default(),
            self.edge.word(),
            self.slew * 1e9,
            self.load * 1e12
        )
    }

    // the options that name the point on the command line
    pub fn arguments(&self) -> String {
        format!(
            "--cell {} --related-pin {} --timing-type {}{} --edge {} --slew {} --load {}",
            self.cell,
            self.related_pin,
            self.timing_type,
            self.when
                .as_ref()
                .map(|when| format!(" --when {when}"))
                .unwrap_or_default(),
            self.edge.word(),
            format_number(self.slew * 1e9, 6),
            format_number(self.load * 1e12, 6),
        )
    }
}

pub struct Options {
    pub library: PathBuf,
    pub point: Point,
    pub seed: u64,
    pub output: PathBuf,
    pub build: PathBuf,
    pub workers: Option<usize>,
}

pub fn find_row<'a, Row: Keyed>(rows: &'a [Row], point: &Point) -> Result<&'a Row, String> {
    rows.iter()
        .find(|row| point.holds(*row))
        .ok_or_else(|| point.missing())
}

// the position of the group of a row among the cell's groups
pub(super) fn group_position(
    groups: &[Group],
    pin: &str,
    related_pin: &str,
    when: &str,
    timing_type: &str,
) -> Option<usize> {
    groups.iter().position(|group| {
        group.key.pin == pin
            && group.key.related_pin == related_pin
            && group.key.when.clone().unwrap_or_default() == when
            && group.arc.kind.liberty() == timing_type
    })
}

// The samples and first seed of the stored table, from the comment that kelt sigma writes.
pub fn table_seeds(doc: &liberty::Document, file: &str) -> Result<(usize, u64), String> {
    let text = doc
        .items
        .iter()
        .find_map(|item| match item {
            Statement::Comment(comment) if comment.text.contains("by kelt sigma") => {
                Some(comment.text.as_str())
            }
            _ => None,
        })
        .ok_or_else(|| format!("{file}: no comment from kelt sigma names its seeds"))?;
    let after = |flag: &str| -> Result<u64, String> {
        text.split_whitespace()
            .skip_while(|word| *word != flag)
            .nth(1)
            .and_then(|word| word.parse().ok())
            .ok_or_else(|| format!("{file}: the kelt sigma comment gives no {flag}"))
    };
    Ok((after("--samples")? as usize, after("--seed")?))
}

pub fn seeds_overlap(first: (u64, usize), second: (u64, usize)) -> bool {
    let end = |(seed, count): (u64, usize)| seed + count as u64;
    first.0 < end(second) && second.0 < end(first)
}

// Fisher's z of a correlation has a standard error of 1 / sqrt(n - 3) whatever the
// correlation, so two independent sets are compared through the difference of their z.
pub fn correlation_bound(stored_samples: usize, replayed_samples: usize) -> f64 {
    let variance = |n: usize| 1.0 / (n as f64 - 3.0);
    STANDARD_ERRORS * (variance(stored_samples) + variance(replayed_samples)).sqrt()
}

pub fn fisher_z(correlation: f64) -> f64 {
    correlation.clamp(-1.0 + 1e-12, 1.0 - 1e-12).atanh()
}

pub struct Outcome {
    pub row: LocalRow,
    pub replayed_delay_sigma: f64,
    pub replayed_transition_sigma: f64,
    pub replayed_correlation: f64,
    pub difference: f64,
    pub bound: f64,
    pub passed: bool,
    pub report: String,
}

pub fn run(options: &Options) -> Result<Outcome, String> {
    let file = options.library.display().to_string();
    let doc = liberty::read(&options.library).map_err(|error| error.to_string())?;
    let corner = corner_of(&doc, &file)?;
    let (stored_samples, stored_seed) = table_seeds(&doc, &file)?;
    if seeds_overlap(
        (stored_seed, stored_samples),
        (options.seed, PLAYBACK_SAMPLES),
    ) {
        return Err(format!(
            "seeds {} to {} overlap the table's {} to {}, and a run with the table's own seeds would only reproduce it",
            options.seed,
            options.seed + PLAYBACK_SAMPLES as u64 - 1,
            stored_seed,
            stored_seed + stored_samples as u64 - 1
        ));
    }
    let local = read_local_file(&local_path(&options.library))?;
    let local_name = local.file.clone();
    let rows = local.rows;
    let row = find_row(&rows, &options.point).map_err(|error| format!("{local_name}: {error}"))?;

    let library = liberty::library(&doc, &file).map_err(|error| error.to_string())?;
    let simulator = Simulator::new(&options.build)?;
    let kit = KitViews::read(&simulator, corner)?;
    let cell = kit.cell(&row.cell)?;
    let (groups, _) = groups_of(&cell, &library)?;
    let position = group_position(
        &groups,
        &row.pin,
        &row.related_pin,
        &row.when,
        &row.timing_type,
    )
    .ok_or_else(|| format!("{file}: no timing group for {local_name} line {}", row.line))?;
    let mut runner = Runner::new(
        Setup::new(
            &simulator,
            corner,
            library.thresholds.clone(),
            options
                .workers
                .unwrap_or_else(crate::spice::pool::default_workers),
        ),
        &cell,
        &groups,
        PLAYBACK_SAMPLES,
        options.seed,
    );
    let key = PointKey::new(position, row.edge, row.slew, row.load);
    runner.measure(&[key], &[])?;
    let measured = runner.measured[&key];

    let difference = (fisher_z(measured.correlation) - fisher_z(row.correlation)).abs();
    let bound = correlation_bound(stored_samples, PLAYBACK_SAMPLES);
    let passed = difference <= bound;
    let report = format!(
        "command        kelt playback {} {} --seed {}\n\
         row            {local_name} line {}\n\
         stored         {} samples from seed {}\n\
         replayed       {PLAYBACK_SAMPLES} samples from seed {}, {} transients\n\
         correlation    stored {:.4}, replayed {:.4}, Fisher z apart {:.4}, bound {:.4} ({STANDARD_ERRORS} standard errors), {}\n\
         delay sigma    stored {:.4} ps, replayed {:.4} ps, not judged\n\
         transition sigma stored {:.4} ps, replayed {:.4} ps, not judged\n",
        options.library.display(),
        options.point.arguments(),
        options.seed,
        row.line,
        stored_samples,
        stored_seed,
        options.seed,
        runner.transients,
        row.correlation,
        measured.correlation,
        difference,
        bound,
        if passed { "pass" } else { "fail" },
        row.delay_sigma * 1e12,
        measured.delay.sigma * 1e12,
        row.transition_sigma * 1e12,
        measured.transition.sigma * 1e12,
    );
    crate::files::write_atomically(&options.output, &report)?;
    Ok(Outcome {
        row: row.clone(),
        replayed_delay_sigma: measured.delay.sigma,
        replayed_transition_sigma: measured.transition.sigma,
        replayed_correlation: measured.correlation,
        difference,
        bound,
        passed,
        report,
    })
}

pub fn default_report(library: &Path) -> PathBuf {
    sibling(library, ".playback.txt")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sigma::csv::{read_local, LOCAL_HEADER};

    const ROW: &str = "sg13g2_buf_8,X,A,combinational,,rise,0.0966,0.0324,1.2,0.8,0.9";

    fn point(slew: f64, edge: Edge) -> Point {
        Point {
            cell: "sg13g2_buf_8".to_string(),
            related_pin: "A".to_string(),
            timing_type: "combinational".to_string(),
            when: None,
            edge,
            slew,
            load: 0.0324e-12,
        }
    }

    #[test]
    fn rows_found_by_their_key_and_point() {
        let rows = read_local(&format!("{LOCAL_HEADER}\n{ROW}\n"), "x.csv").unwrap();
        assert!(find_row(&rows, &point(0.0966e-9, Edge::Rise)).is_ok());
        assert!(find_row(&rows, &point(0.0966e-9, Edge::Fall)).is_err());
        assert!(find_row(&rows, &point(0.0967e-9, Edge::Rise)).is_err());
    }

    #[test]
    fn bound_of_three_standard_errors() {
        let bound = correlation_bound(200, 200);
        assert!((bound - 3.0 * (2.0f64 / 197.0).sqrt()).abs() < 1e-12);
        let stored = 0.9;
        let just_inside = (fisher_z(stored) + 0.999 * bound).tanh();
        let just_outside = (fisher_z(stored) + 1.001 * bound).tanh();
        assert!((fisher_z(just_inside) - fisher_z(stored)).abs() <= bound);
        assert!((fisher_z(just_outside) - fisher_z(stored)).abs() > bound);
        let below = (fisher_z(stored) - 1.001 * bound).tanh();
        assert!((fisher_z(below) - fisher_z(stored)).abs() > bound);
        // a flipped sign is far outside
        assert!((fisher_z(-stored) - fisher_z(stored)).abs() > 5.0 * bound);
    }

    #[test]
    fn seed_ranges_that_overlap() {
        assert!(seeds_overlap((1, 200), (200, 200)));
        assert!(seeds_overlap((200, 200), (1, 200)));
        assert!(!seeds_overlap((1, 200), (201, 200)));
        assert!(!seeds_overlap((201, 200), (1, 200)));
    }
}
