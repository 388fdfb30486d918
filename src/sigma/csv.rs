use std::path::{Path, PathBuf};

use super::grid::Measured;
use super::lvf::TimingKey;
use crate::char::cell::Transistor;
use crate::char::measure::Edge;
use crate::liberty::scale::format_number;

pub const LOCAL_HEADER: &str =
    "cell,pin,related_pin,timing_type,when,edge,slew_ns,load_pf,delay_sigma_ps,transition_sigma_ps,correlation";

// one line of LIB.local.csv, in seconds and farads
#[derive(Clone, Debug, PartialEq)]
pub struct LocalRow {
    pub line: usize,
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub when: String,
    pub edge: Edge,
    pub slew: f64,
    pub load: f64,
    pub delay_sigma: f64,
    pub transition_sigma: f64,
    pub correlation: f64,
}

impl LocalRow {
    pub fn new(
        key: &TimingKey,
        timing_type: &str,
        edge: Edge,
        slew: f64,
        load: f64,
        measured: &Measured,
    ) -> LocalRow {
        LocalRow {
            line: 0,
            cell: key.cell.clone(),
            pin: key.pin.clone(),
            related_pin: key.related_pin.clone(),
            timing_type: timing_type.to_string(),
            when: key.when.clone().unwrap_or_default(),
            edge,
            slew,
            load,
            delay_sigma: measured.delay.sigma,
            transition_sigma: measured.transition.sigma,
            correlation: measured.correlation,
        }
    }

    fn same_key(&self, other: &LocalRow) -> bool {
        self.cell == other.cell
            && self.pin == other.pin
            && self.related_pin == other.related_pin
            && self.timing_type == other.timing_type
            && self.when == other.when
            && self.edge == other.edge
            && close(self.slew, other.slew)
            && close(self.load, other.load)
    }
}

// LIB.local.csv as read, with the name it was read under
#[derive(Clone, Debug, PartialEq)]
pub struct Local {
    pub file: String,
    pub rows: Vec<LocalRow>,
}

pub fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

// the library's name with its extension replaced by the suffix
pub fn sibling(library: &Path, suffix: &str) -> PathBuf {
    let stem = library
        .file_stem()
        .map(|stem| stem.to_string_lossy().to_string())
        .unwrap_or_default();
    library.with_file_name(format!("{stem}{suffix}"))
}

pub fn local_path(library: &Path) -> PathBuf {
    sibling(library, ".local.csv")
}

pub fn write_local(rows: &[LocalRow]) -> String {
    let mut text = format!("{LOCAL_HEADER}\n");
    for row in rows {
        text.push_str(&format!(
            "{},{},{},{},{},{},{},{},{:.6},{:.6},{:.6}\n",
            row.cell,
            row.pin,
            row.related_pin,
            row.timing_type,
            row.when,
            row.edge.word(),
            format_number(row.slew * 1e9, 6),
            format_number(row.load * 1e12, 6),
            row.delay_sigma * 1e12,
            row.transition_sigma * 1e12,
            row.correlation
        ));
    }
    text
}

pub fn read_local(text: &str, file: &str) -> Result<Vec<LocalRow>, String> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header == LOCAL_HEADER => {}
        _ => return Err(format!("{file}:1: the header is not {LOCAL_HEADER}")),
    }
    let mut rows: Vec<LocalRow> = Vec::new();
    for (index, line) in lines {
        let number = index + 1;
        let fields: Vec<&str> = line.split(',').collect();
        let [cell, pin, related_pin, timing_type, when, edge, slew, load, delay, transition, correlation] =
            fields[..]
        else {
            return Err(format!(
                "{file}:{number}: {} fields where the header has 11",
                fields.len()
            ));
        };
        let value = |text: &str, name: &str| -> Result<f64, String> {
            text.parse::<f64>()
                .ok()
                .filter(|value| value.is_finite())
                .ok_or_else(|| format!("{file}:{number}: {name} '{text}' is not a number"))
        };
        let edge = match edge {
            "rise" => Edge::Rise,
            "fall" => Edge::Fall,
            other => {
                return Err(format!(
                    "{file}:{number}: edge '{other}' is not rise or fall"
                ))
            }
        };
        let correlation = value(correlation, "correlation")?;
        if !(-1.0..=1.0).contains(&correlation) {
            return Err(format!(
                "{file}:{number}: correlation {correlation} lies outside -1 to 1"
            ));
        }
        let row = LocalRow {
            line: number,
            cell: cell.to_string(),
            pin: pin.to_string(),
            related_pin: related_pin.to_string(),
            timing_type: timing_type.to_string(),
            when: when.to_string(),
            edge,
            slew: value(slew, "slew_ns")? * 1e-9,
            load: value(load, "load_pf")? * 1e-12,
            delay_sigma: value(delay, "delay_sigma_ps")? * 1e-12,
            transition_sigma: value(transition, "transition_sigma_ps")? * 1e-12,
            correlation,
        };
        if let Some(first) = rows.iter().find(|first| first.same_key(&row)) {
            return Err(format!(
                "{file}:{number}: a second row for {} {} from {} {}{} {} at {} ns and {} pF, first at line {}",
                row.cell,
                row.pin,
                row.related_pin,
                row.timing_type,
                if row.when.is_empty() {
                    String::new()
                } else {
                    format!(" when {}", row.when)
                },
                row.edge.word(),
                format_number(row.slew * 1e9, 6),
                format_number(row.load * 1e12, 6),
                first.line
            ));
        }
        rows.push(row);
    }
    if rows.is_empty() {
        return Err(format!("{file}: no rows"));
    }
    Ok(rows)
}

pub fn read_local_file(path: &Path) -> Result<Local, String> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| format!("{file}: {error}"))?;
    Ok(Local {
        rows: read_local(&text, &file)?,
        file,
    })
}

pub fn draws_header(parameters: &[&str]) -> String {
    format!("cell,seed,transistor,model,{}\n", parameters.join(","))
}

// one line a transistor for each sample's draws, the samples numbered from the first seed
pub fn draws_lines(
    cell: &str,
    seed: u64,
    transistors: &[Transistor],
    draws: &[Vec<f64>],
    parameters: usize,
) -> String {
    let mut text = String::new();
    for (k, drawn) in draws.iter().enumerate() {
        for (transistor, values) in transistors.iter().zip(drawn.chunks(parameters)) {
            text.push_str(&format!(
                "{},{},{},{}",
                cell,
                seed + k as u64,
                transistor.name,
                transistor.model
            ));
            for value in values {
                text.push_str(&format!(",{value:e}"));
            }
            text.push('\n');
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sigma::stats::Spread;

    const ROW: &str = "sg13g2_buf_8,X,A,combinational,,rise,0.0966,0.0324,1.2,0.8,0.9";

    fn read(rows: &[&str]) -> Result<Vec<LocalRow>, String> {
        read_local(&format!("{LOCAL_HEADER}\n{}\n", rows.join("\n")), "x.csv")
    }

    #[test]
    fn rows_read_in_seconds_and_farads() {
        let rows = read(&[ROW]).unwrap();
        assert_eq!(rows.len(), 1);
        assert!((rows[0].slew - 0.0966e-9).abs() < 1e-21);
        assert!((rows[0].load - 0.0324e-12).abs() < 1e-24);
        assert!((rows[0].delay_sigma - 1.2e-12).abs() < 1e-24);
        assert!((rows[0].transition_sigma - 0.8e-12).abs() < 1e-24);
        assert_eq!(rows[0].line, 2);
        assert_eq!(rows[0].edge, Edge::Rise);
    }

    #[test]
    fn rows_written_read_back() {
        let key = TimingKey {
            cell: "sg13g2_mux2_2".to_string(),
            pin: "X".to_string(),
            related_pin: "A0".to_string(),
            timing_type: None,
            timing_sense: Some("positive_unate".to_string()),
            when: Some("!S".to_string()),
        };
        let spread = |sigma: f64| Spread {
            mean: 0.0,
            sigma,
            early: sigma,
            late: sigma,
            sigma_error: 0.0,
            early_error: 0.0,
            late_error: 0.0,
        };
        let measured = Measured {
            delay: spread(3.2316e-12),
            transition: spread(0.5947e-12),
            correlation: -0.25,
        };
        let row = LocalRow::new(
            &key,
            "combinational",
            Edge::Fall,
            0.0186e-9,
            1e-15,
            &measured,
        );
        let text = write_local(std::slice::from_ref(&row));
        assert_eq!(
            text.lines().nth(1).unwrap(),
            "sg13g2_mux2_2,X,A0,combinational,!S,fall,0.0186,0.001,3.231600,0.594700,-0.250000"
        );
        let back = read_local(&text, "x.csv").unwrap();
        assert_eq!(back[0].line, 2);
        assert_eq!(back[0].when, "!S");
        assert!(close(back[0].delay_sigma, row.delay_sigma));
        assert!(close(back[0].slew, row.slew));
    }

    #[test]
    fn garbled_local_files_fail_with_their_line() {
        assert!(read(&[
            ROW,
            "sg13g2_buf_8,X,A,combinational,,rise,0.0966,0.0324,1.2,0.8"
        ])
        .unwrap_err()
        .starts_with("x.csv:3: 10 fields"));
        assert!(read(&[
            ROW,
            "sg13g2_buf_8,X,A,combinational,,rise,0.0966,0.0324,1.2,0.8,abc"
        ])
        .unwrap_err()
        .contains("x.csv:3: correlation 'abc'"));
        assert!(read(&[
            ROW,
            "sg13g2_buf_8,X,A,combinational,,up,0.0966,0.0324,1.2,0.8,0.9"
        ])
        .unwrap_err()
        .contains("x.csv:3: edge 'up'"));
        assert!(read(&[
            ROW,
            "sg13g2_buf_8,X,A,combinational,,rise,0.0966,0.0324,1.2,0.8,1.01"
        ])
        .unwrap_err()
        .contains("outside -1 to 1"));
        assert!(read(&[
            ROW,
            "sg13g2_buf_8,X,A,combinational,,rise,0.0966,,1.2,0.8,0.9"
        ])
        .unwrap_err()
        .contains("x.csv:3: load_pf '' is not a number"));
        assert!(read_local("cell,pin\n", "x.csv")
            .unwrap_err()
            .starts_with("x.csv:1:"));
        let without_when = LOCAL_HEADER.replace(",when", "");
        assert!(read_local(&format!("{without_when}\n{ROW}\n"), "x.csv")
            .unwrap_err()
            .starts_with("x.csv:1: the header is not"));
        assert!(read_local(&format!("{LOCAL_HEADER}\n"), "x.csv").is_err());
        assert!(read_local("", "x.csv").is_err());
    }

    #[test]
    fn a_second_row_for_a_key_fails() {
        let again = "sg13g2_buf_8,X,A,combinational,,rise,0.09660,0.0324,1.3,0.7,0.8";
        assert_eq!(
            read(&[ROW, again]).unwrap_err(),
            "x.csv:3: a second row for sg13g2_buf_8 X from A combinational rise at 0.0966 ns and 0.0324 pF, first at line 2"
        );
        // another edge, load or when is another key
        let fall = ROW.replace(",rise,", ",fall,");
        let load = ROW.replace("0.0324", "0.0325");
        let when = ROW.replace(",,rise", ",!B,rise");
        assert_eq!(read(&[ROW, &fall, &load, &when]).unwrap().len(), 4);
    }

    #[test]
    fn a_missing_file_is_named() {
        let path = std::env::temp_dir().join(format!("kelt-no-local-{}.csv", std::process::id()));
        let error = read_local_file(&path).unwrap_err();
        assert!(error.starts_with(&path.display().to_string()), "{error}");
    }

    #[test]
    fn files_beside_the_library() {
        assert_eq!(
            local_path(Path::new("samples/kelt_mos_tt_inv_1_lvf.lib")),
            Path::new("samples/kelt_mos_tt_inv_1_lvf.local.csv")
        );
        assert_eq!(
            sibling(Path::new("a/x.lib"), ".gate.svg"),
            Path::new("a/x.gate.svg")
        );
    }

    #[test]
    fn draws_one_line_a_transistor() {
        let transistors = [
            Transistor {
                name: "xn0".to_string(),
                model: "sg13_lv_nmos".to_string(),
            },
            Transistor {
                name: "xp0".to_string(),
                model: "sg13_lv_pmos".to_string(),
            },
        ];
        let text = draws_lines(
            "sg13g2_inv_1",
            7,
            &transistors,
            &[vec![0.01, 1.0, 2.0, 3.0, -0.02, 4.0, 5.0, 6.0]],
            4,
        );
        assert_eq!(
            text,
            "sg13g2_inv_1,7,xn0,sg13_lv_nmos,1e-2,1e0,2e0,3e0\nsg13g2_inv_1,7,xp0,sg13_lv_pmos,-2e-2,4e0,5e0,6e0\n"
        );
        assert_eq!(
            draws_header(&["delvto", "factuo", "l", "w"]),
            "cell,seed,transistor,model,delvto,factuo,l,w\n"
        );
    }
}
