use std::path::PathBuf;

use super::gate::{GateEntry, GateVerdict, DIRECT_SAMPLES, GATE_BOUND};
use super::histogram::{self, Histogram};
use super::mc::Usage;
use super::runner::Runner;

// histogram bins in ps
pub const HISTOGRAM_BIN: f64 = 0.1;

pub struct GroupResult {
    pub label: String,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    // points simulated, and those at which delay and transition take other side states
    pub points: usize,
    pub states_differ: usize,
    pub gate: Vec<GateEntry>,
    pub verdict: GateVerdict,
    // a check point of the Monte Carlo rebase that missed with no room left on the coarse grid
    pub rebase_missed: bool,
}

pub struct Summary {
    pub usage: Usage,
    pub groups: Vec<GroupResult>,
    pub left_out: Vec<(String, String)>,
    pub not_built: Vec<String>,
    pub transients: usize,
    pub report: PathBuf,
    pub histogram: PathBuf,
    // why the histogram was not drawn, which fails the command after the rest is written
    pub histogram_failure: Option<String>,
    // the sensitivity method's parameters, screening and cost, as report text
    pub sensitivity: String,
    // LIB.global.csv, which only the sensitivity method writes
    pub global_file: Option<PathBuf>,
}

impl Summary {
    pub(super) fn add(&mut self, runner: &Runner) {
        self.transients += runner.transients;
        let usage = runner.setup.usage();
        self.usage.decks_run += usage.decks_run;
        self.usage.decks_cached += usage.decks_cached;
        self.usage.cpu_seconds += usage.cpu_seconds;
        self.usage.peak_megabytes = self.usage.peak_megabytes.max(usage.peak_megabytes);
    }
}

pub fn text(summary: &Summary, command: &str, seed: u64, screen_only: bool) -> String {
    let usage = &summary.usage;
    let mut text = format!(
        "command        {command}\ntransients     {}\ndecks          {} run, {} from the cache\ncpu a deck     {:.2} s (ngspice CPU time over decks run)\npeak memory    {:.1} MB (largest resident size of one ngspice run)\n{}\n",
        summary.transients,
        usage.decks_run,
        usage.decks_cached,
        if usage.decks_run > 0 {
            usage.cpu_seconds / usage.decks_run as f64
        } else {
            0.0
        },
        usage.peak_megabytes,
        if screen_only {
            String::new()
        } else {
            format!(
                "gate           {} ps at one-third points against {DIRECT_SAMPLES} samples from seed {}\nhistogram      {}\nglobal file    {}\n",
                GATE_BOUND * 1e12,
                seed,
                match &summary.histogram_failure {
                    Some(failure) => format!("not drawn: {failure}"),
                    None => summary
                        .histogram
                        .file_name()
                        .map(|name| name.to_string_lossy().to_string())
                        .unwrap_or_default(),
                },
                match &summary.global_file {
                    Some(path) => path
                        .file_name()
                        .map(|name| name.to_string_lossy().to_string())
                        .unwrap_or_default(),
                    None => "none, written by the sensitivity method for the groups that pass the gate".to_string(),
                },
            )
        },
    );
    text.push_str(&summary.sensitivity);
    if summary.groups.is_empty() {
        return text;
    }
    text.push_str(
        "Gate entries in ps: the table interpolated at the point, the direct run, their error and its parts.\n\
         interpolation is the table less the method's own value at the point, linearisation the linear model\n\
         on the direct run's first samples less their Monte Carlo value, sampling the first samples less all\n\
         of them, and closed the tutorial's closed form with the kit's sigmas.\n",
    );
    let rebased = summary
        .groups
        .iter()
        .any(|group| group.gate.iter().any(|entry| entry.rebase.is_some()));
    if rebased {
        text.push_str(
            "The method's own value is the linear model times the ratio interpolated from the coarse points,\n\
             and rebase is that value less the linear model.\n",
        );
    }
    text.push('\n');
    for group in &summary.groups {
        let worst = &group.gate[group.verdict.worst];
        text.push_str(&format!(
            "{}: sigma grid {}x{}, delay and transition side states differ at {} of {} points simulated, worst {} table {:.3} ps, direct {:.3} ps, error {:.3} ps (interpolation {:.3}, {}linearisation {}, sampling {:.3}), standard error {:.3} ps, {}\n",
            group.label,
            group.slews.len(),
            group.loads.len(),
            group.states_differ,
            group.points,
            worst.label,
            worst.table * 1e12,
            worst.direct * 1e12,
            worst.error() * 1e12,
            worst.interpolation * 1e12,
            worst
                .rebase
                .map(|value| format!("rebase {:.3}, ", value * 1e12))
                .unwrap_or_default(),
            worst
                .linearisation
                .map(|value| format!("{:.3}", value * 1e12))
                .unwrap_or_else(|| "none".to_string()),
            worst.sampling * 1e12,
            worst.standard_error * 1e12,
            match (group.verdict.passed, group.rebase_missed) {
                (true, false) => "pass",
                (true, true) => "left out by the rebase's check points",
                (false, _) => "left out",
            }
        ));
        for entry in &group.gate {
            text.push_str(&format!(
                "  {:<44} table {:>8.3}  direct {:>8.3}  error {:>7.3}  interpolation {:>7.3}  {}linearisation {:>7}  sampling {:>7.3}  standard error {:>6.3}  closed {:>7}\n",
                entry.label,
                entry.table * 1e12,
                entry.direct * 1e12,
                entry.error() * 1e12,
                entry.interpolation * 1e12,
                entry
                    .rebase
                    .map(|value| format!("rebase {:>7.3}  ", value * 1e12))
                    .unwrap_or_default(),
                entry
                    .linearisation
                    .map(|value| format!("{:.3}", value * 1e12))
                    .unwrap_or_else(|| "none".to_string()),
                entry.sampling * 1e12,
                entry.standard_error * 1e12,
                entry
                    .closed_form
                    .map(|value| format!("{:.3}", value * 1e12))
                    .unwrap_or_else(|| "none".to_string()),
            ));
        }
    }
    for item in &summary.not_built {
        text.push_str(&format!("not built: {item}\n"));
    }
    text
}

// the errors of every gate entry of every group
pub fn histogram(summary: &Summary, title: String) -> Result<String, String> {
    let values: Vec<f64> = summary
        .groups
        .iter()
        .flat_map(|group| group.gate.iter().map(|entry| entry.error() * 1e12))
        .collect();
    histogram::draw(&Histogram {
        title,
        values,
        bin: HISTOGRAM_BIN,
        bound: GATE_BOUND * 1e12,
        unit: "error (ps)".to_string(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sigma::gate::{gate, gate_entry, Shape};

    fn summary(errors: &[f64]) -> Summary {
        let entries: Vec<GateEntry> = errors
            .iter()
            .map(|error| {
                gate_entry(
                    "rise delay late at 0.1000 ns, 0.0100 pF".to_string(),
                    10e-12 + error * 1e-12,
                    10e-12,
                    10e-12,
                    Shape::default(),
                    0.1e-12,
                )
            })
            .collect();
        let verdict = gate(&entries).unwrap();
        Summary {
            usage: Usage::default(),
            groups: vec![GroupResult {
                label: "sg13g2_inv_1/Y from A".to_string(),
                slews: vec![1e-10, 2e-10],
                loads: vec![1e-14, 2e-14],
                points: 8,
                states_differ: 0,
                gate: entries,
                verdict,
                rebase_missed: false,
            }],
            left_out: Vec::new(),
            not_built: Vec::new(),
            transients: 0,
            report: PathBuf::from("x_lvf.sigma.txt"),
            histogram: PathBuf::from("x_lvf.gate.svg"),
            histogram_failure: None,
            sensitivity: String::new(),
            global_file: None,
        }
    }

    // A group within the gate whose rebase left a miss is reported as left out, and a group
    // past the gate as left out whatever its rebase.
    #[test]
    fn a_group_left_out_by_the_rebase_says_so() {
        let mut within = summary(&[0.3]);
        assert!(text(&within, "kelt sigma x.lib", 1, false).contains(", pass\n"));
        within.groups[0].rebase_missed = true;
        let written = text(&within, "kelt sigma x.lib", 1, false);
        assert!(
            written.contains(", left out by the rebase's check points\n"),
            "{written}"
        );
        let past = summary(&[2.5]);
        assert!(text(&past, "kelt sigma x.lib", 1, false).contains(", left out\n"));
    }

    #[test]
    fn report_names_the_histogram_or_why_it_was_not_drawn() {
        let drawn = summary(&[0.3, -0.4]);
        assert!(histogram(&drawn, "x".to_string()).is_ok());
        let written = text(&drawn, "kelt sigma x.lib", 1, false);
        assert!(
            written.contains("histogram      x_lvf.gate.svg\n"),
            "{written}"
        );

        let mut far = summary(&[0.3, 30.0]);
        let failure = histogram(&far, "x".to_string()).unwrap_err();
        assert!(failure.contains("error (ps) 30 lies outside"), "{failure}");
        far.histogram_failure = Some(failure);
        let written = text(&far, "kelt sigma x.lib", 1, false);
        assert!(
            written.contains("histogram      not drawn: error (ps) 30 lies outside"),
            "{written}"
        );
    }
}
