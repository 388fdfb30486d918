use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use super::stats;
use crate::spice::expression;
use crate::spice::statements::{
    assignments, section_lines, split_call, statements, unquote, Statement,
};

pub const DEVICES: [&str; 2] = ["sg13_lv_nmos", "sg13_lv_pmos"];
pub const PARAMETERS: [&str; 4] = ["delvto", "factuo", "l", "w"];
pub const LEAST_DRAWS: usize = 50;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Form {
    Absolute,
    Relative,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Sigma {
    pub value: f64,
    pub form: Form,
    pub source: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Call {
    pub text: String,
    pub file: String,
    pub line: usize,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Device {
    pub defaults: BTreeMap<String, f64>,
    pub calls: BTreeMap<String, Call>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Mismatch {
    pub params: BTreeMap<String, f64>,
    pub devices: BTreeMap<String, Device>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DrawCheck {
    pub read: f64,
    pub drawn: f64,
    pub ratio: f64,
    pub bound: f64,
    pub agrees: bool,
}

pub(super) struct Place {
    pub(super) file: String,
    pub(super) path: PathBuf,
}

impl Place {
    pub(super) fn at(&self, line: usize) -> String {
        format!("{}:{line}", self.path.display())
    }
}

// a subckt read up to its .ends, with the file and place of its .subckt
pub(super) struct Open {
    pub(super) name: String,
    pub(super) file: String,
    pub(super) at: String,
}

struct Reader<'a> {
    models: &'a Path,
    params: BTreeMap<String, f64>,
    devices: BTreeMap<String, (Device, String)>,
    reading: Vec<PathBuf>,
}

impl Mismatch {
    pub fn read(models: &Path, corner_file: &str, section: &str) -> Result<Mismatch, String> {
        let mut reader = Reader {
            models,
            params: BTreeMap::new(),
            devices: BTreeMap::new(),
            reading: Vec::new(),
        };
        let (path, _) = reader.section(corner_file, section)?;

        // required devices
        let mut devices = BTreeMap::new();
        for name in DEVICES {
            let (device, at) = reader.devices.remove(name).ok_or_else(|| {
                format!(
                    "{}: section {section} reaches no subckt {name}",
                    path.display()
                )
            })?;
            if let Some(missing) = PARAMETERS
                .iter()
                .find(|parameter| !device.calls.contains_key(**parameter))
            {
                return Err(format!("{at}: subckt {name} sets no {missing}"));
            }
            devices.insert(name.to_string(), device);
        }
        Ok(Mismatch {
            params: reader.params,
            devices,
        })
    }

    pub fn sigma(
        &self,
        device: &str,
        parameter: &str,
        instance: &BTreeMap<String, f64>,
    ) -> Result<Sigma, String> {
        let found = self
            .devices
            .get(&device.to_ascii_lowercase())
            .ok_or_else(|| format!("no mismatch subckt {device}"))?;
        let call = found
            .calls
            .get(&parameter.to_ascii_lowercase())
            .ok_or_else(|| format!("subckt {device} has no mismatch call for {parameter}"))?;
        let source = format!("{}:{}", call.file, call.line);

        let mut names = self.params.clone();
        names.extend(found.defaults.clone());
        names.extend(
            instance
                .iter()
                .map(|(name, value)| (name.to_ascii_lowercase(), *value)),
        );

        let (function, arguments) =
            split_call(&call.text).map_err(|error| format!("{source}: {error}"))?;
        call_sigma(
            &function, &arguments, None, &names, &call.text, &source, parameter,
        )
    }
}

// The sigma of a gauss or agauss call, spread / n for agauss and |nominal| spread / n for gauss.
// A nominal read beforehand must be a number whatever the form, and is checked before the
// spread. Without one, gauss alone reads it from the first argument. Drawn names the value in the
// message for n = 0.
pub(super) fn call_sigma(
    function: &str,
    arguments: &[String],
    nominal: Option<Result<f64, String>>,
    names: &BTreeMap<String, f64>,
    call: &str,
    source: &str,
    drawn: &str,
) -> Result<Sigma, String> {
    let evaluate = |text: &str| {
        expression::evaluate(text, names).map_err(|error| format!("{source}: {error}"))
    };
    let form = match function {
        "agauss" => Form::Absolute,
        "gauss" => Form::Relative,
        _ => return Err(format!("{source}: '{call}' is not an agauss or gauss call")),
    };
    if arguments.len() != 3 {
        return Err(format!(
            "{source}: {function} has {} arguments, not 3, in '{call}'",
            arguments.len()
        ));
    }
    let nominal = nominal.transpose()?;
    let spread = evaluate(&arguments[1])?;
    let count = evaluate(&arguments[2])?;
    if count == 0.0 {
        return Err(format!(
            "{source}: n is 0 in '{call}', so {drawn} is not drawn"
        ));
    }
    let value = match (form, nominal) {
        (Form::Absolute, _) => spread / count,
        (Form::Relative, Some(nominal)) => nominal.abs() * spread / count,
        (Form::Relative, None) => evaluate(&arguments[0])?.abs() * spread / count,
    };
    if !value.is_finite() || value < 0.0 {
        return Err(format!(
            "{source}: sigma {value} of '{call}' is negative or not a number"
        ));
    }
    Ok(Sigma {
        value,
        form,
        source: source.to_string(),
    })
}

// A reader of a section of the models and of the files that it includes.
pub(super) trait ModelReader {
    // the models folder, and the files open for reading to refuse one that includes itself
    fn files(&mut self) -> (&Path, &mut Vec<PathBuf>);

    // Take a .subckt outside any other subckt, and return the subckt's name.
    fn subckt(&mut self, statement: &Statement, at: &str) -> Result<String, String>;

    // Take a statement outside a subckt, other than a .subckt, an .ends or an include.
    fn outside(&mut self, statement: &Statement, place: &Place, at: &str) -> Result<(), String>;

    // Take a statement inside a subckt, other than a .subckt or an .ends.
    fn inside(&mut self, statement: &Statement, place: &Place, open: &Open) -> Result<(), String>;

    fn statements(&mut self, place: &Place, lines: &[(usize, &str)]) -> Result<(), String> {
        let mut open: Option<Open> = None;
        for statement in statements(lines) {
            let at = place.at(statement.first());
            let keyword = statement.keyword();
            match (keyword.as_str(), open.as_ref()) {
                (".subckt", None) => {
                    let name = self.subckt(&statement, &at)?;
                    open = Some(Open {
                        name,
                        file: place.file.clone(),
                        at,
                    });
                }
                (".ends", Some(_)) => open = None,
                (".subckt", Some(subckt)) => {
                    return Err(format!(
                        "{at}: .subckt inside subckt {} from {}",
                        subckt.name, subckt.at
                    ))
                }
                (".ends", None) => return Err(format!("{at}: .ends outside a subckt")),
                (".include" | ".inc", None) => self.include(&statement, &at)?,
                (_, None) => self.outside(&statement, place, &at)?,
                (_, Some(subckt)) => self.inside(&statement, place, subckt)?,
            }
        }
        if let Some(subckt) = open {
            return Err(format!(
                "{}: subckt {} has no .ends",
                subckt.at, subckt.name
            ));
        }
        Ok(())
    }

    // Read the section of the corner file, and return the file's path and text.
    fn section(&mut self, corner_file: &str, section: &str) -> Result<(PathBuf, String), String> {
        let (models, reading) = self.files();
        let path = models.join(corner_file);
        let text =
            fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
        let lines = section_lines(&text, section, &path)?;
        let place = Place {
            file: corner_file.to_string(),
            path: path.clone(),
        };
        reading.push(path.clone());
        self.statements(&place, &lines)?;
        Ok((path, text))
    }

    fn include(&mut self, statement: &Statement, at: &str) -> Result<(), String> {
        let text = statement.text();
        let name = unquote(
            text.split_once(char::is_whitespace)
                .map_or("", |(_, rest)| rest),
        );
        if name.is_empty() {
            return Err(format!("{at}: .include names no file"));
        }
        let (models, reading) = self.files();
        let path = models.join(name);
        if reading.contains(&path) {
            return Err(format!("{at}: {} includes itself", path.display()));
        }
        let included = fs::read_to_string(&path)
            .map_err(|error| format!("{}: {error}, included at {at}", path.display()))?;
        let lines: Vec<(usize, &str)> = included
            .lines()
            .enumerate()
            .map(|(index, line)| (index + 1, line))
            .collect();
        let place = Place {
            file: name.to_string(),
            path: path.clone(),
        };
        reading.push(path);
        let result = self.statements(&place, &lines);
        let (_, reading) = self.files();
        reading.pop();
        result
    }
}

impl ModelReader for Reader<'_> {
    fn files(&mut self) -> (&Path, &mut Vec<PathBuf>) {
        (self.models, &mut self.reading)
    }

    fn subckt(&mut self, statement: &Statement, at: &str) -> Result<String, String> {
        let text = statement.text();
        let (head, pairs) = assignments(&text).map_err(|error| format!("{at}: {error}"))?;
        let name = head
            .split_whitespace()
            .nth(1)
            .ok_or_else(|| format!("{at}: .subckt without a name"))?
            .to_ascii_lowercase();
        if DEVICES.contains(&name.as_str()) {
            if let Some((_, first)) = self.devices.get(&name) {
                return Err(format!(
                    "{at}: subckt {name} is defined again, first at {first}"
                ));
            }
            let mut device = Device::default();
            for (parameter, value) in pairs {
                let value = self.value(&value, &device.defaults, at)?;
                device.defaults.insert(parameter, value);
            }
            self.devices.insert(name.clone(), (device, at.to_string()));
        }
        Ok(name)
    }

    fn outside(&mut self, statement: &Statement, _place: &Place, at: &str) -> Result<(), String> {
        if statement.keyword() != ".param" {
            return Ok(());
        }
        let text = statement.text();
        let (_, pairs) = assignments(&text).map_err(|error| format!("{at}: {error}"))?;
        for (name, value) in pairs {
            let value = self.value(&value, &BTreeMap::new(), at)?;
            self.params.insert(name, value);
        }
        Ok(())
    }

    // Skip includes and other dot statements inside a subckt, as the kit keeps only model cards
    // there.
    fn inside(&mut self, statement: &Statement, place: &Place, open: &Open) -> Result<(), String> {
        let keyword = statement.keyword();
        if !keyword.starts_with('.') {
            return self.instance(open, statement, place);
        }
        if keyword != ".param" {
            return Ok(());
        }
        let Some((device, _)) = self.devices.get(&open.name) else {
            return Ok(());
        };
        let at = place.at(statement.first());
        let mut defaults = device.defaults.clone();
        let text = statement.text();
        let (_, pairs) = assignments(&text).map_err(|error| format!("{at}: {error}"))?;
        for (name, value) in pairs {
            let value = self.value(&value, &defaults, &at)?;
            defaults.insert(name, value);
        }
        if let Some((device, _)) = self.devices.get_mut(&open.name) {
            device.defaults = defaults;
        }
        Ok(())
    }
}

impl Reader<'_> {
    fn value(&self, text: &str, local: &BTreeMap<String, f64>, at: &str) -> Result<f64, String> {
        let mut names = self.params.clone();
        names.extend(local.clone());
        expression::evaluate(text, &names).map_err(|error| format!("{at}: {error}"))
    }

    fn instance(
        &mut self,
        subckt: &Open,
        statement: &Statement,
        place: &Place,
    ) -> Result<(), String> {
        let Some((device, _)) = self.devices.get_mut(&subckt.name) else {
            return Ok(());
        };
        for (line, text) in &statement.lines {
            let at = place.at(*line);
            let (_, pairs) = assignments(text).map_err(|error| format!("{at}: {error}"))?;
            for (parameter, value) in pairs {
                if !PARAMETERS.contains(&parameter.as_str()) {
                    continue;
                }
                let call = Call {
                    text: value,
                    file: subckt.file.clone(),
                    line: *line,
                };
                match device.calls.get(&parameter) {
                    None => {
                        device.calls.insert(parameter, call);
                    }
                    Some(first) if first.text == call.text => {}
                    Some(first) => {
                        return Err(format!(
                            "{}:{} and {at}: subckt {} sets {parameter} to '{}' and to '{}'",
                            self.models.join(&first.file).display(),
                            first.line,
                            subckt.name,
                            first.text,
                            call.text
                        ))
                    }
                }
            }
        }
        Ok(())
    }
}

// The draws agree with the read sigma when their ratio lies within four standard
// errors of a sample standard deviation, 1/sqrt(2(N-1)) each.
pub fn compare_draws(read: f64, draws: &[f64]) -> Result<DrawCheck, String> {
    if !(read.is_finite() && read > 0.0) {
        return Err(format!("read sigma {read} is not a positive number"));
    }
    if draws.len() < LEAST_DRAWS {
        return Err(format!(
            "{} draws, and the check needs {LEAST_DRAWS} or more",
            draws.len()
        ));
    }
    if let Some((index, bad)) = draws.iter().enumerate().find(|(_, draw)| !draw.is_finite()) {
        return Err(format!("draw {} is {bad}, not a number", index + 1));
    }
    let drawn = stats::spread(draws)?.sigma;
    let ratio = drawn / read;
    let bound = 4.0 / (2.0 * (draws.len() as f64 - 1.0)).sqrt();
    Ok(DrawCheck {
        read,
        drawn,
        ratio,
        bound,
        agrees: (ratio - 1.0).abs() <= bound,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::kit;
    use crate::spice::statements::instance_parameters;

    const INVERTER_NMOS: &str = "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1";
    const INVERTER_PMOS: &str = "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1";

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
    }

    fn kit_models() -> PathBuf {
        kit::pdk_root()
            .expect("the kit tests read the mismatch models under $PDK_ROOT")
            .join(kit::PDK)
            .join("libs.tech/ngspice/models")
    }

    fn cases() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
    }

    // source line holds parameter
    fn assert_source(models: &Path, sigma: &Sigma, parameter: &str) {
        let (file, line) = sigma.source.split_once(':').unwrap();
        assert_eq!(file, "sg13g2_moslv_mod_mismatch.lib");
        let text = fs::read_to_string(models.join(file)).unwrap();
        let line: usize = line.parse().unwrap();
        let held = text.lines().nth(line - 1).unwrap();
        assert!(
            held.contains(&format!("{parameter}='agauss(")),
            "{}: {held}",
            sigma.source
        );
    }

    fn normal_draws(mean: f64, sigma: f64, count: usize) -> Vec<f64> {
        let mut state: u64 = 20240601;
        let mut uniform = move || {
            state = state
                .wrapping_mul(6364136223846793005)
                .wrapping_add(1442695040888963407);
            ((state >> 11) as f64 + 0.5) / (1u64 << 53) as f64
        };
        (0..count)
            .map(|_| {
                let radius = (-2.0 * uniform().ln()).sqrt();
                let angle = 2.0 * std::f64::consts::PI * uniform();
                mean + sigma * radius * angle.cos()
            })
            .collect()
    }

    // sample deviation exactly sigma
    fn exact_draws(sigma: f64, count: usize) -> Vec<f64> {
        let n = count as f64;
        let scale = sigma / (n / (n - 1.0)).sqrt();
        (0..count)
            .map(|index| if index % 2 == 0 { scale } else { -scale })
            .collect()
    }

    #[test]
    fn kit_nmos_delvto_of_the_inverter() {
        let models = kit_models();
        let mismatch = Mismatch::read(&models, "cornerMOSlv.lib", "mos_tt_mismatch").unwrap();
        let instance = instance_parameters(INVERTER_NMOS).unwrap();
        let sigma = mismatch.sigma("sg13_lv_nmos", "delvto", &instance).unwrap();
        assert!(close(sigma.value, 0.0039 / (0.74f64 * 0.13).sqrt()));
        assert!((sigma.value - 0.01258).abs() < 1e-5);
        assert_eq!(sigma.form, Form::Absolute);
        assert_source(&models, &sigma, "delvto");
    }

    #[test]
    fn kit_pmos_factuo_of_the_inverter() {
        let models = kit_models();
        let mismatch = Mismatch::read(&models, "cornerMOSlv.lib", "mos_tt_mismatch").unwrap();
        let instance = instance_parameters(INVERTER_PMOS).unwrap();
        let sigma = mismatch.sigma("sg13_lv_pmos", "factuo", &instance).unwrap();
        assert!(close(sigma.value, 0.0033 / (1.12f64 * 0.13).sqrt()));
        assert_eq!(sigma.form, Form::Absolute);
        assert_source(&models, &sigma, "factuo");
    }

    #[test]
    fn kit_length_and_width() {
        let models = kit_models();
        let mismatch = Mismatch::read(&models, "cornerMOSlv.lib", "mos_tt_mismatch").unwrap();
        for (device, line) in [
            ("sg13_lv_nmos", INVERTER_NMOS),
            ("sg13_lv_pmos", INVERTER_PMOS),
        ] {
            let instance = instance_parameters(line).unwrap();
            for (parameter, expected) in [("l", 2e-9), ("w", 4e-9)] {
                let sigma = mismatch.sigma(device, parameter, &instance).unwrap();
                assert!(close(sigma.value, expected), "{device} {parameter}");
                assert_eq!(sigma.form, Form::Absolute);
                assert_source(&models, &sigma, parameter);
            }
        }
    }

    #[test]
    fn instance_values_override_the_defaults() {
        let models = kit_models();
        let mismatch = Mismatch::read(&models, "cornerMOSlv.lib", "mos_tt_mismatch").unwrap();
        let nmos = &mismatch.devices["sg13_lv_nmos"];
        assert!(close(nmos.defaults["w"], 0.35e-6));
        assert!(close(nmos.defaults["l"], 0.34e-6));

        let sigma = mismatch
            .sigma("sg13_lv_nmos", "delvto", &BTreeMap::new())
            .unwrap();
        assert!(close(sigma.value, 0.0039 / (0.35f64 * 0.34).sqrt()));
        let doubled =
            instance_parameters("XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n m=2").unwrap();
        let sigma = mismatch.sigma("sg13_lv_nmos", "delvto", &doubled).unwrap();
        assert!(close(sigma.value, 0.0039 / (2.0 * 0.74f64 * 0.13).sqrt()));

        let off = BTreeMap::from([("mm_ok".to_string(), 0.0)]);
        let error = mismatch.sigma("sg13_lv_nmos", "delvto", &off).unwrap_err();
        assert!(error.contains("n is 0"), "{error}");
    }

    #[test]
    fn relative_form_and_its_draws() {
        let models = cases().join("mismatch/models");
        let mismatch = Mismatch::read(&models, "corner.lib", "relative").unwrap();
        let sigma = mismatch
            .sigma("sg13_lv_nmos", "factuo", &BTreeMap::new())
            .unwrap();
        assert!(close(sigma.value, 0.015));
        assert_eq!(sigma.form, Form::Relative);
        assert_eq!(sigma.source, "corner.lib:7");

        let draws = normal_draws(1.5, 0.015, 200);
        let check = compare_draws(sigma.value, &draws).unwrap();
        assert!(check.agrees, "{check:?}");
        // gauss read as absolute
        let check = compare_draws(0.01, &draws).unwrap();
        assert!(!check.agrees, "{check:?}");

        let delvto = mismatch
            .sigma("sg13_lv_nmos", "delvto", &BTreeMap::new())
            .unwrap();
        assert!(close(delvto.value, 0.005));
        assert_eq!(delvto.form, Form::Relative);

        let square = instance_parameters("XP0 Y A VDD VDD sg13_lv_pmos w=1u l=1u").unwrap();
        let pmos = mismatch.sigma("sg13_lv_pmos", "delvto", &square).unwrap();
        assert_eq!(pmos.source, "pmos.lib:4");
        assert!(close(pmos.value, 0.0022));
    }

    #[test]
    fn branches_that_differ_name_both_lines() {
        let models = cases().join("mismatch/models");
        let error = Mismatch::read(&models, "corner.lib", "branches").unwrap_err();
        assert!(error.contains("corner.lib:20 and "), "{error}");
        assert!(
            error.contains("corner.lib:23: subckt sg13_lv_nmos sets delvto"),
            "{error}"
        );
    }

    #[test]
    fn missing_subckt_and_parameter_are_named() {
        let models = cases().join("mismatch/models");
        let error = Mismatch::read(&models, "corner.lib", "nopmos").unwrap_err();
        let corner = models.join("corner.lib");
        assert_eq!(
            error,
            format!(
                "{}: section nopmos reaches no subckt sg13_lv_pmos",
                corner.display()
            )
        );

        let error = Mismatch::read(&models, "corner.lib", "nowidth").unwrap_err();
        assert_eq!(
            error,
            format!("{}:38: subckt sg13_lv_nmos sets no w", corner.display())
        );

        let error = Mismatch::read(&models, "absent.lib", "relative").unwrap_err();
        assert!(error.starts_with(&format!("{}: ", models.join("absent.lib").display())));
    }

    #[test]
    fn nokit_has_no_mismatch_section() {
        let models = cases().join("nokit/models");
        let error = Mismatch::read(&models, "cornerMOSlv.lib", "mos_tt_mismatch").unwrap_err();
        assert_eq!(
            error,
            format!(
                "{}: no section mos_tt_mismatch",
                models.join("cornerMOSlv.lib").display()
            )
        );
    }

    #[test]
    fn draws_at_the_bound() {
        let read = 0.01;
        let bound = 4.0 / (2.0f64 * 199.0).sqrt();
        assert!((bound - 0.2005).abs() < 1e-4);
        for direction in [1.0, -1.0] {
            let inside = exact_draws(read * (1.0 + direction * 0.999 * bound), 200);
            let check = compare_draws(read, &inside).unwrap();
            assert!(close(check.bound, bound));
            assert!(check.agrees, "{check:?}");

            let outside = exact_draws(read * (1.0 + direction * 1.001 * bound), 200);
            let check = compare_draws(read, &outside).unwrap();
            assert!(!check.agrees, "{check:?}");
        }
    }

    #[test]
    fn bad_draws_fail() {
        let error = compare_draws(0.01, &[]).unwrap_err();
        assert!(error.contains("0 draws"), "{error}");
        let error = compare_draws(0.01, &exact_draws(0.01, 49)).unwrap_err();
        assert!(error.contains("49 draws"), "{error}");
        assert!(compare_draws(0.01, &exact_draws(0.01, 50)).is_ok());

        let mut garbled = exact_draws(0.01, 200);
        garbled[17] = f64::NAN;
        let error = compare_draws(0.01, &garbled).unwrap_err();
        assert!(error.contains("draw 18"), "{error}");
        garbled[17] = f64::INFINITY;
        assert!(compare_draws(0.01, &garbled).is_err());

        for read in [0.0, -0.01, f64::NAN] {
            let error = compare_draws(read, &exact_draws(0.01, 200)).unwrap_err();
            assert!(error.contains("not a positive number"), "{error}");
        }
    }
}
