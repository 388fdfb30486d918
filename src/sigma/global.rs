use super::csv::{GlobalChange, GlobalRow};
use super::grid::{grid_keys, PointKey};
use super::groups::{group_label, Group};
use super::kit::{CORNER_FILE, MODELS};
use super::mc::{self, multiplier_lines, multiplier_sources, read_multipliers, Setup, Variation};
use super::mismatch::{compare_draws, DrawCheck, Form};
use super::runner::Runner;
use super::screening::{screen, screening_keys, Screening};
use super::stat::{Multiplier, Statistical};
use super::stats::spread;
use super::steps::{step_index, GlobalStep, Steps};
use crate::char::deck;
use crate::char::measure::Edge;
use crate::spice::{self, Job};

pub const GLOBAL_DRAWS: &str = include_str!("../../decks/global_draws.sp");

// Draws over this many seeds decide whether the kit's text was read right.
pub const GLOBAL_DRAWS_COMPARED: usize = 200;

// a multiplier of the corner's _stat section, its value in the nominal section and its draws
#[derive(Clone, Debug, PartialEq)]
pub struct Drawn {
    pub multiplier: Multiplier,
    pub nominal: f64,
    pub drawn: f64,
    // none where ngspice does not vary the multiplier
    pub check: Option<DrawCheck>,
}

impl Drawn {
    pub fn varied(&self) -> bool {
        self.check.is_some()
    }
}

// the global multipliers of one run, read and drawn once for every cell
#[derive(Clone, Debug, PartialEq)]
pub struct Parameters {
    pub section: String,
    pub first_seed: u64,
    pub drawn: Vec<Drawn>,
}

impl Parameters {
    pub fn read(setup: &Setup, seed: u64) -> Result<Parameters, String> {
        let section = Variation::Global.section(setup.corner.section);
        let statistical =
            Statistical::read(&setup.simulator.kit.join(MODELS), CORNER_FILE, &section)?;
        let names: Vec<String> = statistical
            .multipliers
            .iter()
            .map(|multiplier| multiplier.name.clone())
            .collect();
        let nominal = run_draws(setup, &names, &[None])?
            .pop()
            .ok_or("no nominal multipliers")?;
        let seeds: Vec<Option<u64>> = (0..GLOBAL_DRAWS_COMPARED)
            .map(|k| Some(seed + k as u64))
            .collect();
        let draws = run_draws(setup, &names, &seeds)?;
        let mut drawn = Vec::with_capacity(names.len());
        for (position, multiplier) in statistical.multipliers.into_iter().enumerate() {
            let values: Vec<f64> = draws.iter().map(|sample| sample[position]).collect();
            drawn.push(judge(multiplier, nominal[position], &values)?);
        }
        Ok(Parameters {
            section,
            first_seed: seed,
            drawn,
        })
    }

    pub fn steps(&self) -> Vec<GlobalStep> {
        self.drawn
            .iter()
            .filter_map(|drawn| {
                let check = drawn.check?;
                Some(GlobalStep {
                    name: drawn.multiplier.name.clone(),
                    nominal: drawn.nominal,
                    sigma: check.read,
                })
            })
            .collect()
    }

    pub fn report(&self) -> String {
        let mut text = format!(
            "global multipliers of {}: sigma read from the kit, and the standard deviation of the draws of {GLOBAL_DRAWS_COMPARED} seeds from seed {}\n",
            self.section, self.first_seed
        );
        for drawn in &self.drawn {
            let multiplier = &drawn.multiplier;
            let source = format!("{}:{}", multiplier.file, multiplier.line);
            match (&drawn.check, &multiplier.sigma) {
                (Some(check), Ok(sigma)) => text.push_str(&format!(
                    "  {:<26} sigma {:>11.4e} {:<9} {:<28} drawn {:>11.4e}  ratio {:.3}  bound {:.3}\n",
                    multiplier.name,
                    sigma.value,
                    match sigma.form {
                        Form::Absolute => "absolute",
                        Form::Relative => "relative",
                    },
                    source,
                    check.drawn,
                    check.ratio,
                    check.bound,
                )),
                (None, read) => text.push_str(&format!(
                    "  {:<26} not varied, drawn standard deviation {:e}, not stepped; {}\n",
                    multiplier.name,
                    drawn.drawn,
                    match read {
                        Ok(sigma) => format!("{source} reads sigma {:e}", sigma.value),
                        Err(error) => format!("the kit's text does not read at {error}"),
                    }
                )),
                (Some(_), Err(error)) => text.push_str(&format!(
                    "  {:<26} {error}\n",
                    multiplier.name
                )),
            }
        }
        text
    }
}

// A multiplier whose draws all print the same value is not varied. One that varies needs a
// sigma read from the kit that agrees with its draws.
pub fn judge(multiplier: Multiplier, nominal: f64, values: &[f64]) -> Result<Drawn, String> {
    let source = format!("{}:{}", multiplier.file, multiplier.line);
    if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
        return Err(format!("{source}: a draw of {} is {bad}", multiplier.name));
    }
    if !nominal.is_finite() {
        return Err(format!(
            "{source}: the nominal section sets {} to {nominal}",
            multiplier.name
        ));
    }
    if (nominal - multiplier.nominal).abs() > 1e-9 * nominal.abs().max(multiplier.nominal.abs()) {
        return Err(format!(
            "{source}: {} is {nominal:e} in the nominal section and its draw is centred on {:e}",
            multiplier.name, multiplier.nominal
        ));
    }
    let drawn = spread(values)
        .map_err(|error| format!("{source}: draws of {}: {error}", multiplier.name))?
        .sigma;
    // the spread of equal draws is round-off about their mean
    if values.iter().all(|value| *value == values[0]) {
        return Ok(Drawn {
            multiplier,
            nominal,
            drawn: 0.0,
            check: None,
        });
    }
    let sigma = multiplier.sigma.clone().map_err(|error| {
        format!(
            "{}: ngspice varies it with standard deviation {drawn:e} over {} draws, and {error}",
            multiplier.name,
            values.len()
        )
    })?;
    let check = compare_draws(sigma.value, values)
        .map_err(|error| format!("{source}: {}: {error}", multiplier.name))?;
    if !check.agrees {
        return Err(format!(
            "{}: the kit's {source} gives sigma {:e}, while {} draws have {:e} ({:.3} times, bound {:.3})",
            multiplier.name,
            sigma.value,
            values.len(),
            check.drawn,
            check.ratio,
            check.bound
        ));
    }
    Ok(Drawn {
        multiplier,
        nominal,
        drawn,
        check: Some(check),
    })
}

// An operating point with a source at each multiplier's value. The section's draws do not
// depend on the circuit, so the deck holds no cell.
pub fn draws_deck(setup: &Setup, names: &[String], seed: Option<u64>) -> Result<String, String> {
    let sources = multiplier_sources(names);
    let prints = multiplier_lines(names);
    deck::render(
        GLOBAL_DRAWS,
        &[
            (
                "sample",
                match seed {
                    Some(seed) => format!("draws of seed {seed}"),
                    None => "nominal values".to_string(),
                },
            ),
            (
                "section",
                match seed {
                    Some(_) => Variation::Global.section(setup.corner.section),
                    None => setup.corner.section.to_string(),
                },
            ),
            (
                "seed_option",
                seed.map(|seed| format!(".option seed={seed}"))
                    .unwrap_or_default(),
            ),
            ("sources", sources.join("\n")),
            ("prints", prints.trim_end().to_string()),
        ],
    )
}

// each seed's value of every multiplier, no seed for the nominal section
pub fn run_draws(
    setup: &Setup,
    names: &[String],
    seeds: &[Option<u64>],
) -> Result<Vec<Vec<f64>>, String> {
    let mut jobs = Vec::with_capacity(seeds.len());
    for seed in seeds {
        jobs.push(Job {
            label: describe(seed),
            deck: draws_deck(setup, names, *seed)?,
        });
    }
    let outcomes = spice::run_all(
        setup.simulator,
        jobs,
        setup.workers,
        "kelt sigma",
        "global draws",
    );
    mc::count_usage(setup, &outcomes);
    let mut draws = Vec::with_capacity(seeds.len());
    for (seed, outcome) in seeds.iter().zip(outcomes) {
        let outcome = outcome.map_err(|error| format!("{}: {error}", describe(seed)))?;
        draws.push(
            read_multipliers(&outcome.values, names.len())
                .map_err(|error| format!("{}: {error}", describe(seed)))?,
        );
    }
    Ok(draws)
}

fn describe(seed: &Option<u64>) -> String {
    match seed {
        Some(seed) => format!("global draws of seed {seed}"),
        None => "global multipliers of the nominal section".to_string(),
    }
}

// Each group's global screening and the runs of its kept multipliers at every point of its
// sigma table.
#[derive(Default)]
pub(super) struct Model {
    screenings: Vec<Screening>,
    // positions among the steps' globals
    kept: Vec<Vec<usize>>,
    cost: Vec<(&'static str, usize)>,
}

impl Model {
    pub(super) fn screen(&mut self, steps: &mut Steps, runner: &mut Runner) -> Result<(), String> {
        let start = steps.transients;
        let groups = runner.groups;
        let all: Vec<usize> = (0..steps.globals.len())
            .map(|global| steps.global_index(global))
            .collect();
        let mut keys = Vec::new();
        for (position, group) in groups.iter().enumerate() {
            keys.extend(screening_keys(position, &group.index_1, &group.index_2));
        }
        steps.measure(runner, &keys, &vec![all.clone(); groups.len()])?;
        for (position, group) in groups.iter().enumerate() {
            let mut variances = vec![Vec::new(); all.len()];
            for key in screening_keys(position, &group.index_1, &group.index_2) {
                for (global, index) in all.iter().enumerate() {
                    variances[global].extend(steps.variances(&key, *index)?);
                }
            }
            let screening = screen(&variances)
                .map_err(|error| format!("{}: global screening: {error}", group_label(group)))?;
            self.kept.push(screening.kept.clone());
            self.screenings.push(screening);
        }
        self.cost.push(("screening", steps.transients - start));
        Ok(())
    }

    pub(super) fn measure(
        &mut self,
        steps: &mut Steps,
        runner: &mut Runner,
        axes: &[(Vec<f64>, Vec<f64>)],
    ) -> Result<(), String> {
        let start = steps.transients;
        let mut keys = Vec::new();
        for (position, (slews, loads)) in axes.iter().enumerate() {
            keys.extend(grid_keys(position, slews, loads));
        }
        let kept: Vec<Vec<usize>> = self
            .kept
            .iter()
            .map(|globals| {
                globals
                    .iter()
                    .map(|global| steps.global_index(*global))
                    .collect()
            })
            .collect();
        steps.measure(runner, &keys, &kept)?;
        self.cost.push(("sigma grid", steps.transients - start));
        Ok(())
    }

    // one row a point and edge of the group's sigma table, with a change for every global of
    // the steps, none where the group left it out
    pub(super) fn rows(
        &self,
        steps: &Steps,
        group: &Group,
        position: usize,
        slews: &[f64],
        loads: &[f64],
    ) -> Result<Vec<GlobalRow>, String> {
        let kept = &self.kept[position];
        let mut rows = Vec::new();
        for edge in [Edge::Rise, Edge::Fall] {
            for &slew in slews {
                for &load in loads {
                    let key = PointKey::new(position, edge, slew, load);
                    let nominal = steps.timing(&key, 0)?;
                    let mut changes = vec![None; steps.globals.len()];
                    for &global in kept {
                        let index = steps.global_index(global);
                        let plus = steps.timing(&key, step_index(index, 1.0))?;
                        let minus = steps.timing(&key, step_index(index, -1.0))?;
                        changes[global] = Some(GlobalChange {
                            delay_plus: plus.delay - nominal.delay,
                            delay_minus: minus.delay - nominal.delay,
                            transition_plus: plus.transition - nominal.transition,
                            transition_minus: minus.transition - nominal.transition,
                        });
                    }
                    rows.push(GlobalRow::new(
                        &group.key,
                        group.arc.kind.liberty(),
                        edge,
                        slew,
                        load,
                        nominal.delay,
                        nominal.transition,
                        changes,
                    ));
                }
            }
        }
        Ok(rows)
    }

    pub(super) fn report(&self, cell: &str, groups: &[Group], steps: &Steps) -> String {
        let mut text = String::new();
        for (position, group) in groups.iter().enumerate() {
            let Some(screening) = self.screenings.get(position) else {
                continue;
            };
            let name = |global: &usize| {
                format!(
                    "{} {:.3}%",
                    steps.globals[*global].name,
                    screening.largest[*global] * 100.0
                )
            };
            text.push_str(&format!(
                "{}: global screening at the corners and middle of the {}x{} grid keeps {} of {} multipliers, {} transients a point in each side state measured\n  kept      {}\n  left out  {}\n",
                group_label(group),
                group.index_1.len(),
                group.index_2.len(),
                screening.kept.len(),
                steps.globals.len(),
                1 + 2 * screening.kept.len(),
                screening.kept.iter().map(name).collect::<Vec<_>>().join(", "),
                if screening.left_out.is_empty() {
                    "none".to_string()
                } else {
                    screening.left_out.iter().map(name).collect::<Vec<_>>().join(", ")
                },
            ));
        }
        text.push_str(&format!("{cell} global steps:"));
        for (stage, transients) in &self.cost {
            text.push_str(&format!(" {stage} {transients},"));
        }
        text.pop();
        text.push_str(" transients\n\n");
        text
    }
}

// The file's multipliers are those that some written group kept, in the kit's order, and
// each row keeps their columns.
pub fn file_columns(names: &[String], rows: &mut [GlobalRow]) -> Vec<String> {
    let used: Vec<bool> = (0..names.len())
        .map(|global| {
            rows.iter()
                .any(|row| row.changes.get(global).is_some_and(Option::is_some))
        })
        .collect();
    for row in rows.iter_mut() {
        let changes = std::mem::take(&mut row.changes);
        row.changes = changes
            .into_iter()
            .zip(&used)
            .filter(|(_, used)| **used)
            .map(|(change, _)| change)
            .collect();
    }
    names
        .iter()
        .zip(&used)
        .filter(|(_, used)| **used)
        .map(|(name, _)| name.clone())
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sigma::mismatch::Sigma;

    fn multiplier(nominal: f64, sigma: Result<f64, String>) -> Multiplier {
        Multiplier {
            name: "sg13g2_lv_nmos_dphibl".to_string(),
            device: "nmos".to_string(),
            drawn_as: "mc_sg13g2_lv_nmos_dphibl".to_string(),
            call: "gauss(sg13g2_lv_nmos_dphibl_norm, 0.1135, num_sigmas)".to_string(),
            file: "stat.lib".to_string(),
            line: 29,
            nominal,
            sigma: sigma.map(|value| Sigma {
                value,
                form: Form::Relative,
                source: "stat.lib:29".to_string(),
            }),
        }
    }

    // sample deviation exactly sigma about the centre
    fn exact_draws(centre: f64, sigma: f64, count: usize) -> Vec<f64> {
        let n = count as f64;
        let scale = sigma / (n / (n - 1.0)).sqrt();
        (0..count)
            .map(|index| centre + if index % 2 == 0 { scale } else { -scale })
            .collect()
    }

    #[test]
    fn draws_that_agree_are_stepped() {
        let drawn = judge(
            multiplier(0.9693, Ok(0.11)),
            0.9693,
            &exact_draws(0.9693, 0.11, 200),
        )
        .unwrap();
        assert!(drawn.varied());
        let check = drawn.check.unwrap();
        assert!((check.ratio - 1.0).abs() < 1e-9);
        assert!((drawn.drawn - 0.11).abs() < 1e-12);
    }

    #[test]
    fn draws_just_inside_and_past_their_bound() {
        let bound = 4.0 / (2.0f64 * 199.0).sqrt();
        for sign in [1.0, -1.0] {
            let inside = exact_draws(1.0, 0.1 * (1.0 + sign * 0.999 * bound), 200);
            assert!(judge(multiplier(1.0, Ok(0.1)), 1.0, &inside).is_ok());
            let outside = exact_draws(1.0, 0.1 * (1.0 + sign * 1.001 * bound), 200);
            let error = judge(multiplier(1.0, Ok(0.1)), 1.0, &outside).unwrap_err();
            assert!(
                error.contains("gives sigma 1e-1, while 200 draws have"),
                "{error}"
            );
        }
    }

    #[test]
    fn a_multiplier_that_does_not_vary_is_named_not_stepped() {
        let unreadable = Err("stat.lib:63: gauss has 2 arguments, not 3".to_string());
        let drawn = judge(multiplier(1.052, unreadable.clone()), 1.052, &[1.052; 200]).unwrap();
        assert!(!drawn.varied());
        assert_eq!(drawn.drawn, 0.0);
        let drawn = judge(multiplier(1.052, Ok(0.02)), 1.052, &[1.052; 200]).unwrap();
        assert!(!drawn.varied());

        let parameters = Parameters {
            section: "mos_tt_stat".to_string(),
            first_seed: 1,
            drawn: vec![drawn],
        };
        assert!(parameters.steps().is_empty());
        assert!(parameters
            .report()
            .contains("not varied, drawn standard deviation 0e0"));

        let error = judge(
            multiplier(1.052, unreadable),
            1.052,
            &exact_draws(1.052, 0.02, 200),
        )
        .unwrap_err();
        assert!(error.contains("ngspice varies it"), "{error}");
        assert!(error.contains("2 arguments"), "{error}");
    }

    #[test]
    fn garbled_draws_and_nominal_values_fail() {
        let mut draws = exact_draws(1.0, 0.1, 200);
        draws[7] = f64::NAN;
        assert!(judge(multiplier(1.0, Ok(0.1)), 1.0, &draws)
            .unwrap_err()
            .contains("stat.lib:29"));
        let error = judge(
            multiplier(1.0, Ok(0.1)),
            1.0001,
            &exact_draws(1.0, 0.1, 200),
        )
        .unwrap_err();
        assert!(error.contains("in the nominal section"), "{error}");
        assert!(judge(
            multiplier(1.0, Ok(0.1)),
            f64::NAN,
            &exact_draws(1.0, 0.1, 200)
        )
        .is_err());
        assert!(judge(multiplier(1.0, Ok(0.1)), 1.0, &exact_draws(1.0, 0.1, 49)).is_err());
    }

    #[test]
    fn file_columns_keep_the_multipliers_some_group_kept() {
        let change = GlobalChange {
            delay_plus: 1e-12,
            delay_minus: -1e-12,
            transition_plus: 2e-12,
            transition_minus: -2e-12,
        };
        let row = |changes: Vec<Option<GlobalChange>>| GlobalRow {
            line: 0,
            cell: "c".to_string(),
            pin: "Y".to_string(),
            related_pin: "A".to_string(),
            timing_type: "combinational".to_string(),
            when: String::new(),
            edge: Edge::Rise,
            slew: 1e-11,
            load: 1e-15,
            delay: 1e-11,
            transition: 1e-11,
            changes,
        };
        let names = ["a", "b", "c"].map(String::from);
        let mut rows = vec![
            row(vec![Some(change), None, None]),
            row(vec![None, None, Some(change)]),
        ];
        let columns = file_columns(&names, &mut rows);
        assert_eq!(columns, ["a", "c"]);
        assert_eq!(rows[0].changes, vec![Some(change), None]);
        assert_eq!(rows[1].changes, vec![None, Some(change)]);
    }
}
