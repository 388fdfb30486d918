use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::mismatch::{call_sigma, ModelReader, Open, Place, Sigma};
use crate::spice::expression;
use crate::spice::statements::{assignments, split_call, Statement};

const DRAW_FUNCTIONS: [&str; 2] = ["agauss", "gauss"];

#[derive(Clone, Debug, PartialEq)]
pub struct Multiplier {
    pub name: String,
    pub device: String,
    pub drawn_as: String,
    pub call: String,
    pub file: String,
    pub line: usize,
    // NaN where the call cannot be split or its first argument not evaluated
    pub nominal: f64,
    pub sigma: Result<Sigma, String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Statistical {
    pub section: String,
    pub multipliers: Vec<Multiplier>,
}

struct Setting {
    name: String,
    value: String,
    file: String,
    line: usize,
    at: String,
}

struct Draw {
    setting: usize,
    nominal: f64,
    sigma: Result<Sigma, String>,
}

struct Reader<'a> {
    models: &'a Path,
    params: BTreeMap<String, f64>,
    settings: Vec<Setting>,
    draws: Vec<Draw>,
    reading: Vec<PathBuf>,
}

impl Statistical {
    pub fn read(models: &Path, corner_file: &str, section: &str) -> Result<Statistical, String> {
        let mut reader = Reader {
            models,
            params: BTreeMap::new(),
            settings: Vec::new(),
            draws: Vec::new(),
            reading: Vec::new(),
        };
        let (path, text) = reader.section(corner_file, section)?;

        if reader.draws.is_empty() {
            let start = section_start(&text, section);
            return Err(format!(
                "{}:{start}: section {section} holds no gauss or agauss draw",
                path.display()
            ));
        }
        let multipliers = reader.multipliers()?;
        Ok(Statistical {
            section: section.to_string(),
            multipliers,
        })
    }

    pub fn count(&self, device: &str) -> usize {
        self.multipliers
            .iter()
            .filter(|multiplier| multiplier.device == device)
            .count()
    }
}

// The reader skips a subckt's contents, which in the kit are model cards.
impl ModelReader for Reader<'_> {
    fn files(&mut self) -> (&Path, &mut Vec<PathBuf>) {
        (self.models, &mut self.reading)
    }

    fn subckt(&mut self, statement: &Statement, at: &str) -> Result<String, String> {
        Ok(statement.lines[0]
            .1
            .split_whitespace()
            .nth(1)
            .ok_or_else(|| format!("{at}: .subckt without a name"))?
            .to_ascii_lowercase())
    }

    fn outside(&mut self, statement: &Statement, place: &Place, _at: &str) -> Result<(), String> {
        match statement.keyword().as_str() {
            ".param" => self.param(statement, place),
            _ => Ok(()),
        }
    }

    fn inside(&mut self, _: &Statement, _: &Place, _: &Open) -> Result<(), String> {
        Ok(())
    }
}

impl Reader<'_> {
    // Read each line of the statement apart so that a call names the line that holds it.
    fn param(&mut self, statement: &Statement, place: &Place) -> Result<(), String> {
        for (line, text) in &statement.lines {
            let at = place.at(*line);
            let (_, pairs) = assignments(text).map_err(|error| format!("{at}: {error}"))?;
            for (name, value) in pairs {
                let setting = self.settings.len();
                let number = if is_draw(&value) {
                    let source = format!("{}:{line}", place.file);
                    let (nominal, sigma) = read_call(&value, &self.params, &source);
                    self.draws.push(Draw {
                        setting,
                        nominal,
                        sigma,
                    });
                    nominal
                } else {
                    expression::evaluate(&value, &self.params)
                        .map_err(|error| format!("{at}: {error}"))?
                };
                // a draw reads as its nominal
                self.params.insert(name.clone(), number);
                self.settings.push(Setting {
                    name,
                    value,
                    file: place.file.clone(),
                    line: *line,
                    at: at.clone(),
                });
            }
        }
        Ok(())
    }

    fn multipliers(&self) -> Result<Vec<Multiplier>, String> {
        let mut multipliers = Vec::new();
        for draw in &self.draws {
            let drawn = &self.settings[draw.setting];
            let takers: Vec<&Setting> = self
                .settings
                .iter()
                .filter(|setting| setting.value.eq_ignore_ascii_case(&drawn.name))
                .collect();
            if let [first, second, ..] = takers.as_slice() {
                return Err(format!(
                    "{} and {}: draw {} is taken by both {} and {}",
                    first.at, second.at, drawn.name, first.name, second.name
                ));
            }
            let name = takers.first().map_or(&drawn.name, |taker| &taker.name);

            // names set once
            if let Some(error) = self.set_twice(name, "multiplier", "named twice") {
                return Err(error);
            }
            if *name != drawn.name {
                if let Some(error) = self.set_twice(&drawn.name, "draw", "set twice") {
                    return Err(error);
                }
            }

            multipliers.push(Multiplier {
                name: name.clone(),
                device: device(name),
                drawn_as: drawn.name.clone(),
                call: drawn.value.clone(),
                file: drawn.file.clone(),
                line: drawn.line,
                nominal: draw.nominal,
                sigma: draw.sigma.clone(),
            });
        }
        Ok(multipliers)
    }

    fn set_twice(&self, name: &str, kind: &str, what: &str) -> Option<String> {
        let mut settings = self.settings.iter().filter(|setting| setting.name == name);
        let first = settings.next()?;
        let second = settings.next()?;
        Some(format!(
            "{} and {}: {kind} {name} is {what}",
            first.at, second.at
        ))
    }
}

fn section_start(text: &str, section: &str) -> usize {
    text.lines()
        .position(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() == 2 && words[0].eq_ignore_ascii_case(".lib") && words[1] == section
        })
        .map_or(0, |index| index + 1)
}

fn is_draw(value: &str) -> bool {
    value.split_once('(').is_some_and(|(function, _)| {
        DRAW_FUNCTIONS.contains(&function.trim().to_ascii_lowercase().as_str())
    })
}

fn device(name: &str) -> String {
    name.split('_')
        .find(|part| matches!(*part, "nmos" | "pmos"))
        .unwrap_or("other")
        .to_string()
}

// A call that cannot be read gives an Err sigma rather than stopping the read,
// because the caller compares every sigma with ngspice's own draws.
fn read_call(
    call: &str,
    names: &BTreeMap<String, f64>,
    source: &str,
) -> (f64, Result<Sigma, String>) {
    let (function, arguments) = match split_call(call) {
        Ok(split) => split,
        Err(error) => return (f64::NAN, Err(format!("{source}: {error}"))),
    };
    let nominal =
        expression::evaluate(&arguments[0], names).map_err(|error| format!("{source}: {error}"));
    let sigma = call_sigma(
        &function,
        &arguments,
        Some(nominal.clone()),
        names,
        call,
        source,
        "it",
    );
    (nominal.unwrap_or(f64::NAN), sigma)
}

#[cfg(test)]
mod tests {
    use std::fs;

    use super::*;
    use crate::sigma::mismatch::Form;
    use crate::spice::kit;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
    }

    fn kit_models() -> PathBuf {
        kit::pdk_root()
            .expect("the kit tests read the statistical models under $PDK_ROOT")
            .join(kit::PDK)
            .join("libs.tech/ngspice/models")
    }

    fn cases() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
    }

    fn find<'a>(statistical: &'a Statistical, name: &str) -> &'a Multiplier {
        statistical
            .multipliers
            .iter()
            .find(|multiplier| multiplier.name == name)
            .unwrap_or_else(|| panic!("no multiplier {name}"))
    }

    fn held(models: &Path, file: &str, line: usize) -> String {
        let text = fs::read_to_string(models.join(file)).unwrap();
        text.lines().nth(line - 1).unwrap().to_string()
    }

    #[test]
    fn kit_counts_and_nmos_dphibl() {
        let models = kit_models();
        let statistical = Statistical::read(&models, "cornerMOSlv.lib", "mos_tt_stat").unwrap();
        assert_eq!(statistical.section, "mos_tt_stat");
        assert_eq!(statistical.count("nmos"), 17);
        assert_eq!(statistical.count("pmos"), 17);
        assert_eq!(statistical.multipliers.len(), 34);

        let dphibl = find(&statistical, "sg13g2_lv_nmos_dphibl");
        assert_eq!(dphibl.device, "nmos");
        assert_eq!(dphibl.drawn_as, "mc_sg13g2_lv_nmos_dphibl");
        assert_eq!(
            dphibl.call,
            "gauss(sg13g2_lv_nmos_dphibl_norm,   0.1135, num_sigmas)"
        );
        assert!(close(dphibl.nominal, 0.9693));
        let sigma = dphibl.sigma.as_ref().unwrap();
        assert!(close(sigma.value, 0.9693 * 0.1135), "{}", sigma.value);
        assert_eq!(sigma.form, Form::Relative);

        let (file, line) = sigma.source.split_once(':').unwrap();
        assert_eq!(file, "sg13g2_moslv_stat.lib");
        let line: usize = line.parse().unwrap();
        assert_eq!((dphibl.file.as_str(), dphibl.line), (file, line));
        let text = held(&models, file, line);
        assert!(
            text.contains(".param mc_sg13g2_lv_nmos_dphibl ")
                && text.contains("'gauss(sg13g2_lv_nmos_dphibl_norm,"),
            "{}: {text}",
            sigma.source
        );
    }

    #[test]
    fn kit_pmos_muew_is_kept_with_its_error() {
        let models = kit_models();
        let statistical = Statistical::read(&models, "cornerMOSlv.lib", "mos_tt_stat").unwrap();
        let muew = find(&statistical, "sg13g2_lv_pmos_muew");
        assert_eq!(muew.device, "pmos");
        assert!(close(muew.nominal, 1.052));
        let error = muew.sigma.as_ref().unwrap_err();
        let source = format!("{}:{}", muew.file, muew.line);
        assert!(
            error.starts_with(&format!("{source}: gauss has 2 arguments, not 3")),
            "{error}"
        );
        assert_eq!(muew.file, "sg13g2_moslv_stat.lib");
        let text = held(&models, &muew.file, muew.line);
        assert!(text.contains("0.0235  num_sigmas)"), "{source}: {text}");

        let refused: Vec<&str> = statistical
            .multipliers
            .iter()
            .filter(|multiplier| multiplier.sigma.is_err())
            .map(|multiplier| multiplier.name.as_str())
            .collect();
        assert_eq!(refused, ["sg13g2_lv_pmos_muew"]);
    }

    #[test]
    fn kit_pmos_dphiblw_reads_a_tiny_sigma() {
        let models = kit_models();
        let statistical = Statistical::read(&models, "cornerMOSlv.lib", "mos_tt_stat").unwrap();
        let dphiblw = find(&statistical, "sg13g2_lv_pmos_dphiblw");
        let sigma = dphiblw.sigma.as_ref().unwrap();
        assert!(close(sigma.value, 1e-9), "{}", sigma.value);
        assert_eq!(sigma.form, Form::Relative);
    }

    #[test]
    fn case_forms_and_aliases() {
        let models = cases().join("stat/models");
        let statistical = Statistical::read(&models, "corner.lib", "forms").unwrap();
        let names: Vec<&str> = statistical
            .multipliers
            .iter()
            .map(|multiplier| multiplier.name.as_str())
            .collect();
        assert_eq!(
            names,
            [
                "lv_nmos_vth",
                "lv_pmos_dphibl",
                "lv_pmos_dphibw",
                "lv_res_rsh",
                "lv_nmos_muew",
                "lv_nmos_ctl",
                "mc_lv_nmos_themuo",
                "mc_lv_pmos_rsw1",
                "mc_lv_pmos_toxo",
                "mc_lv_pmos_cjorbot",
            ]
        );
        assert_eq!(statistical.count("nmos"), 4);
        assert_eq!(statistical.count("pmos"), 5);
        assert_eq!(statistical.count("other"), 1);

        // agauss over num_sigmas 2
        let vth = find(&statistical, "lv_nmos_vth");
        let sigma = vth.sigma.as_ref().unwrap();
        assert!(close(sigma.value, 0.006));
        assert_eq!(sigma.form, Form::Absolute);
        assert_eq!(sigma.source, "draws.lib:1");
        assert!(close(vth.nominal, 0.35));

        let dphibl = find(&statistical, "lv_pmos_dphibl");
        let sigma = dphibl.sigma.as_ref().unwrap();
        assert!(close(sigma.value, 0.8 * 0.05 / 2.0));
        assert_eq!(sigma.form, Form::Relative);
        assert_eq!(sigma.source, "draws.lib:3");

        // negative nominal
        let dphibw = find(&statistical, "lv_pmos_dphibw");
        assert!(close(dphibw.nominal, -1.5));
        assert!(close(dphibw.sigma.as_ref().unwrap().value, 1.5 * 0.1 / 2.0));

        let rsh = find(&statistical, "lv_res_rsh");
        assert_eq!(rsh.drawn_as, "lv_res_rsh");
        assert_eq!(rsh.device, "other");
        assert_eq!(rsh.call, "agauss(1.0, 0.04, 1)");
        assert!(close(rsh.sigma.as_ref().unwrap().value, 0.04));
    }

    #[test]
    fn case_garbled_calls_keep_an_error() {
        let models = cases().join("stat/models");
        let statistical = Statistical::read(&models, "corner.lib", "forms").unwrap();
        for (name, line, nominal, expected) in [
            ("lv_nmos_muew", 9, 1.1, "gauss has 2 arguments, not 3"),
            ("lv_nmos_ctl", 11, f64::NAN, "has no closing ')'"),
            ("mc_lv_nmos_themuo", 13, 0.9, "n is 0"),
            ("mc_lv_pmos_rsw1", 14, 0.7, "is negative or not a number"),
            ("mc_lv_pmos_toxo", 15, 1.0, "agauss has 4 arguments, not 3"),
            (
                "mc_lv_pmos_cjorbot",
                16,
                f64::NAN,
                "unknown name lv_pmos_cjorbot_norm",
            ),
        ] {
            let multiplier = find(&statistical, name);
            assert_eq!(multiplier.line, line, "{name}");
            let error = multiplier.sigma.as_ref().unwrap_err();
            assert!(
                error.starts_with(&format!("draws.lib:{line}: ")) && error.contains(expected),
                "{error}"
            );
            assert!(
                close(multiplier.nominal, nominal)
                    || (nominal.is_nan() && multiplier.nominal.is_nan()),
                "{name} {}",
                multiplier.nominal
            );
        }
    }

    #[test]
    fn case_draw_taken_twice_names_both_lines() {
        let models = cases().join("stat/models");
        let corner = models.join("corner.lib");
        let error = Statistical::read(&models, "corner.lib", "twice").unwrap_err();
        assert_eq!(
            error,
            format!(
                "{0}:9 and {0}:10: draw mc_lv_nmos_vth is taken by both lv_nmos_vth and lv_nmos_vth0",
                corner.display()
            )
        );
    }

    #[test]
    fn case_multiplier_named_twice() {
        let models = cases().join("stat/models");
        let corner = models.join("corner.lib");
        let error = Statistical::read(&models, "corner.lib", "named").unwrap_err();
        assert_eq!(
            error,
            format!(
                "{0}:16 and {0}:17: multiplier lv_nmos_vth is named twice",
                corner.display()
            )
        );
    }

    #[test]
    fn case_section_without_draws() {
        let models = cases().join("stat/models");
        let error = Statistical::read(&models, "corner.lib", "nodraws").unwrap_err();
        assert_eq!(
            error,
            format!(
                "{}:20: section nodraws holds no gauss or agauss draw",
                models.join("corner.lib").display()
            )
        );
    }

    #[test]
    fn case_missing_include_and_loop() {
        let models = cases().join("stat/models");
        let error = Statistical::read(&models, "corner.lib", "missing").unwrap_err();
        let absent = models.join("absent.lib");
        assert!(
            error.starts_with(&format!("{}: ", absent.display())),
            "{error}"
        );
        assert!(
            error.ends_with(&format!(
                ", included at {}:28",
                models.join("corner.lib").display()
            )),
            "{error}"
        );

        let error = Statistical::read(&models, "corner.lib", "loop").unwrap_err();
        let looped = models.join("loop.lib");
        assert_eq!(
            error,
            format!("{0}:2: {0} includes itself", looped.display())
        );
    }

    #[test]
    fn case_garbled_statements_stop() {
        let models = cases().join("stat/models");
        let corner = models.join("corner.lib");
        let error = Statistical::read(&models, "corner.lib", "garbled").unwrap_err();
        assert!(
            error.starts_with(&format!("{}:36: unclosed quote", corner.display())),
            "{error}"
        );

        let error = Statistical::read(&models, "corner.lib", "unknown").unwrap_err();
        assert!(
            error.starts_with(&format!("{}:41: ", corner.display()))
                && error.contains("unknown name mc_lv_nmos_vht"),
            "{error}"
        );

        let error = Statistical::read(&models, "corner.lib", "unclosed").unwrap_err();
        assert_eq!(
            error,
            format!("{}:46: subckt lv_cell has no .ends", corner.display())
        );
    }

    #[test]
    fn nokit_has_no_stat_section() {
        let models = cases().join("nokit/models");
        let error = Statistical::read(&models, "cornerMOSlv.lib", "mos_tt_stat").unwrap_err();
        assert_eq!(
            error,
            format!(
                "{}: no section mos_tt_stat",
                models.join("cornerMOSlv.lib").display()
            )
        );
    }
}
