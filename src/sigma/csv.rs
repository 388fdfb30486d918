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

// the key of one point and edge of a timing group
pub struct Point<'a> {
    pub cell: &'a str,
    pub pin: &'a str,
    pub related_pin: &'a str,
    pub timing_type: &'a str,
    pub when: &'a str,
    pub edge: Edge,
    pub slew: f64,
    pub load: f64,
}

// a row of the local or the global file
pub trait Keyed {
    fn point(&self) -> Point<'_>;
    fn line(&self) -> usize;
}

// Generate both impls from one list, as local and global rows name their key fields alike.
macro_rules! keyed {
    ($row:ty) => {
        impl Keyed for $row {
            fn point(&self) -> Point<'_> {
                Point {
                    cell: &self.cell,
                    pin: &self.pin,
                    related_pin: &self.related_pin,
                    timing_type: &self.timing_type,
                    when: &self.when,
                    edge: self.edge,
                    slew: self.slew,
                    load: self.load,
                }
            }

            fn line(&self) -> usize {
                self.line
            }
        }
    };
}

keyed!(LocalRow);
keyed!(GlobalRow);

impl Point<'_> {
    fn same(&self, other: &Point) -> bool {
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

impl std::fmt::Display for Point<'_> {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(
            formatter,
            "{} {} from {} {}",
            self.cell, self.pin, self.related_pin, self.timing_type
        )?;
        if !self.when.is_empty() {
            write!(formatter, " when {}", self.when)?;
        }
        write!(
            formatter,
            " {} at {} ns and {} pF",
            self.edge.word(),
            format_number(self.slew * 1e9, 6),
            format_number(self.load * 1e12, 6)
        )
    }
}

fn parse_number(text: &str, name: &str, file: &str, line: usize) -> Result<f64, String> {
    text.parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())
        .ok_or_else(|| format!("{file}:{line}: {name} '{text}' is not a number"))
}

fn parse_edge(text: &str, file: &str, line: usize) -> Result<Edge, String> {
    match text {
        "rise" => Ok(Edge::Rise),
        "fall" => Ok(Edge::Fall),
        other => Err(format!("{file}:{line}: edge '{other}' is not rise or fall")),
    }
}

// the key columns of a row, as both files write them
fn key_columns(point: &Point) -> String {
    format!(
        "{},{},{},{},{},{},{},{}",
        point.cell,
        point.pin,
        point.related_pin,
        point.timing_type,
        point.when,
        point.edge.word(),
        format_number(point.slew * 1e9, 6),
        format_number(point.load * 1e12, 6)
    )
}

// The lines after the header, one row each, with no two rows at one point.
fn read_rows<'t, R: Keyed>(
    lines: impl Iterator<Item = (usize, &'t str)>,
    file: &str,
    mut read_row: impl FnMut(&'t str, usize) -> Result<R, String>,
) -> Result<Vec<R>, String> {
    let mut rows: Vec<R> = Vec::new();
    for (index, line) in lines {
        let number = index + 1;
        let row = read_row(line, number)?;
        if let Some(first) = rows.iter().find(|first| first.point().same(&row.point())) {
            return Err(format!(
                "{file}:{number}: a second row for {}, first at line {}",
                row.point(),
                first.line()
            ));
        }
        rows.push(row);
    }
    if rows.is_empty() {
        return Err(format!("{file}: no rows"));
    }
    Ok(rows)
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
            "{},{:.6},{:.6},{:.6}\n",
            key_columns(&row.point()),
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
    read_rows(lines, file, |line, number| {
        let fields: Vec<&str> = line.split(',').collect();
        let [cell, pin, related_pin, timing_type, when, edge, slew, load, delay, transition, correlation] =
            fields[..]
        else {
            return Err(format!(
                "{file}:{number}: {} fields where the header has 11",
                fields.len()
            ));
        };
        let value = |text: &str, name: &str| parse_number(text, name, file, number);
        let edge = parse_edge(edge, file, number)?;
        let correlation = value(correlation, "correlation")?;
        if !(-1.0..=1.0).contains(&correlation) {
            return Err(format!(
                "{file}:{number}: correlation {correlation} lies outside -1 to 1"
            ));
        }
        Ok(LocalRow {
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
        })
    })
}

pub fn read_local_file(path: &Path) -> Result<Local, String> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| format!("{file}: {error}"))?;
    Ok(Local {
        rows: read_local(&text, &file)?,
        file,
    })
}

pub const GLOBAL_KEY_HEADER: &str =
    "cell,pin,related_pin,timing_type,when,edge,slew_ns,load_pf,delay_ps,transition_ps";

const GLOBAL_SUFFIXES: [&str; 4] = [
    "_delay_plus_ps",
    "_delay_minus_ps",
    "_transition_plus_ps",
    "_transition_minus_ps",
];

// stepped value less nominal at plus and minus one sigma, in seconds
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct GlobalChange {
    pub delay_plus: f64,
    pub delay_minus: f64,
    pub transition_plus: f64,
    pub transition_minus: f64,
}

impl GlobalChange {
    fn values(&self) -> [f64; 4] {
        [
            self.delay_plus,
            self.delay_minus,
            self.transition_plus,
            self.transition_minus,
        ]
    }
}

// one line of LIB.global.csv, in seconds and farads, a change for each multiplier of the file
#[derive(Clone, Debug, PartialEq)]
pub struct GlobalRow {
    pub line: usize,
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub when: String,
    pub edge: Edge,
    pub slew: f64,
    pub load: f64,
    pub delay: f64,
    pub transition: f64,
    pub changes: Vec<Option<GlobalChange>>,
}

impl GlobalRow {
    #[allow(clippy::too_many_arguments)]
    pub fn new(
        key: &TimingKey,
        timing_type: &str,
        edge: Edge,
        slew: f64,
        load: f64,
        delay: f64,
        transition: f64,
        changes: Vec<Option<GlobalChange>>,
    ) -> GlobalRow {
        GlobalRow {
            line: 0,
            cell: key.cell.clone(),
            pin: key.pin.clone(),
            related_pin: key.related_pin.clone(),
            timing_type: timing_type.to_string(),
            when: key.when.clone().unwrap_or_default(),
            edge,
            slew,
            load,
            delay,
            transition,
            changes,
        }
    }
}

// LIB.global.csv as read, with the name it was read under
#[derive(Clone, Debug, PartialEq)]
pub struct Global {
    pub file: String,
    pub multipliers: Vec<String>,
    pub rows: Vec<GlobalRow>,
}

pub fn global_path(library: &Path) -> PathBuf {
    sibling(library, ".global.csv")
}

fn global_header(multipliers: &[String]) -> String {
    let mut header = GLOBAL_KEY_HEADER.to_string();
    for multiplier in multipliers {
        for suffix in GLOBAL_SUFFIXES {
            header.push_str(&format!(",{multiplier}{suffix}"));
        }
    }
    header
}

pub fn write_global(multipliers: &[String], rows: &[GlobalRow]) -> Result<String, String> {
    if multipliers.is_empty() {
        return Err("no multipliers to write".to_string());
    }
    for (index, multiplier) in multipliers.iter().enumerate() {
        if multiplier.is_empty() || multiplier.contains([',', '\n', '\r']) {
            return Err(format!("multiplier '{multiplier}' cannot head a column"));
        }
        if multipliers[..index].contains(multiplier) {
            return Err(format!("multiplier {multiplier} is named twice"));
        }
    }
    if rows.is_empty() {
        return Err("no rows to write".to_string());
    }
    for (index, row) in rows.iter().enumerate() {
        if row.changes.len() != multipliers.len() {
            return Err(format!(
                "the row for {} has {} changes for {} multipliers",
                row.point(),
                row.changes.len(),
                multipliers.len()
            ));
        }
        let mut values = [row.delay, row.transition]
            .into_iter()
            .chain(row.changes.iter().flatten().flat_map(GlobalChange::values));
        if values.any(|value| !value.is_finite()) {
            return Err(format!(
                "the row for {} holds a value that is not a number",
                row.point()
            ));
        }
        if rows[..index]
            .iter()
            .any(|first| first.point().same(&row.point()))
        {
            return Err(format!("a second row for {}", row.point()));
        }
    }
    for (position, multiplier) in multipliers.iter().enumerate() {
        if rows.iter().all(|row| row.changes[position].is_none()) {
            return Err(format!("multiplier {multiplier} has no change in any row"));
        }
    }

    let mut text = global_header(multipliers);
    text.push('\n');
    for row in rows {
        text.push_str(&format!(
            "{},{:.4},{:.4}",
            key_columns(&row.point()),
            row.delay * 1e12,
            row.transition * 1e12
        ));
        for change in &row.changes {
            match change {
                Some(change) => {
                    for value in change.values() {
                        text.push_str(&format!(",{:.4}", value * 1e12));
                    }
                }
                None => text.push_str(",,,,"),
            }
        }
        text.push('\n');
    }
    Ok(text)
}

// the multipliers named by the header's columns after the key columns
fn read_global_header(columns: &[&str], file: &str) -> Result<Vec<String>, String> {
    let key: Vec<&str> = GLOBAL_KEY_HEADER.split(',').collect();
    if columns.len() < key.len() || columns[..key.len()] != key[..] {
        return Err(format!(
            "{file}:1: the header does not start with {GLOBAL_KEY_HEADER}"
        ));
    }
    if columns.len() == key.len() {
        return Err(format!("{file}:1: the header has no multiplier columns"));
    }
    let mut multipliers: Vec<String> = Vec::new();
    for start in (key.len()..columns.len()).step_by(GLOBAL_SUFFIXES.len()) {
        let multiplier = columns[start]
            .strip_suffix(GLOBAL_SUFFIXES[0])
            .filter(|multiplier| !multiplier.is_empty())
            .ok_or_else(|| {
                format!(
                    "{file}:1: column {} '{}' is not a multiplier's name followed by {}",
                    start + 1,
                    columns[start],
                    GLOBAL_SUFFIXES[0]
                )
            })?;
        for (offset, suffix) in GLOBAL_SUFFIXES.iter().enumerate().skip(1) {
            let expected = format!("{multiplier}{suffix}");
            match columns.get(start + offset) {
                Some(found) if *found == expected => {}
                Some(found) => {
                    return Err(format!(
                        "{file}:1: column {} is '{found}' where {expected} belongs",
                        start + offset + 1
                    ))
                }
                None => {
                    return Err(format!(
                        "{file}:1: the header ends where {expected} belongs"
                    ))
                }
            }
        }
        if let Some(first) = multipliers.iter().position(|name| name == multiplier) {
            return Err(format!(
                "{file}:1: multiplier {multiplier} is named twice, at columns {} and {}",
                key.len() + first * GLOBAL_SUFFIXES.len() + 1,
                start + 1
            ));
        }
        multipliers.push(multiplier.to_string());
    }
    Ok(multipliers)
}

fn read_global_row(
    line: &str,
    number: usize,
    columns: &[&str],
    multipliers: &[String],
    file: &str,
) -> Result<GlobalRow, String> {
    let keys = GLOBAL_KEY_HEADER.split(',').count();
    let fields: Vec<&str> = line.split(',').collect();
    if fields.len() != columns.len() {
        return Err(format!(
            "{file}:{number}: {} fields where the header has {}",
            fields.len(),
            columns.len()
        ));
    }
    let value = |position: usize| parse_number(fields[position], columns[position], file, number);
    let edge = parse_edge(fields[5], file, number)?;
    let slew = value(6)? * 1e-9;
    let load = value(7)? * 1e-12;
    let delay = value(8)? * 1e-12;
    let transition = value(9)? * 1e-12;

    let mut changes = Vec::with_capacity(multipliers.len());
    for (position, multiplier) in multipliers.iter().enumerate() {
        let start = keys + position * GLOBAL_SUFFIXES.len();
        let group = start..start + GLOBAL_SUFFIXES.len();
        let empty: Vec<&str> = group
            .clone()
            .filter(|&column| fields[column].is_empty())
            .map(|column| columns[column])
            .collect();
        if empty.len() == GLOBAL_SUFFIXES.len() {
            changes.push(None);
            continue;
        }
        if !empty.is_empty() {
            return Err(format!(
                "{file}:{number}: {multiplier} has {} empty and its other fields filled",
                empty.join(" and ")
            ));
        }
        changes.push(Some(GlobalChange {
            delay_plus: value(start)? * 1e-12,
            delay_minus: value(start + 1)? * 1e-12,
            transition_plus: value(start + 2)? * 1e-12,
            transition_minus: value(start + 3)? * 1e-12,
        }));
    }

    Ok(GlobalRow {
        line: number,
        cell: fields[0].to_string(),
        pin: fields[1].to_string(),
        related_pin: fields[2].to_string(),
        timing_type: fields[3].to_string(),
        when: fields[4].to_string(),
        edge,
        slew,
        load,
        delay,
        transition,
        changes,
    })
}

pub fn read_global(text: &str, file: &str) -> Result<Global, String> {
    let mut lines = text.lines().enumerate();
    let Some((_, header)) = lines.next() else {
        return Err(format!("{file}: empty file"));
    };
    let columns: Vec<&str> = header.split(',').collect();
    let multipliers = read_global_header(&columns, file)?;
    let rows = read_rows(lines, file, |line, number| {
        read_global_row(line, number, &columns, &multipliers, file)
    })?;
    for (position, multiplier) in multipliers.iter().enumerate() {
        if rows.iter().all(|row| row.changes[position].is_none()) {
            return Err(format!(
                "{file}:1: multiplier {multiplier} is empty in every row"
            ));
        }
    }
    Ok(Global {
        file: file.to_string(),
        multipliers,
        rows,
    })
}

pub fn read_global_file(path: &Path) -> Result<Global, String> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| format!("{file}: {error}"))?;
    read_global(&text, &file)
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

    const TWO_GROUPS: &str = include_str!("../../tests/cases/global/two_groups.global.csv");

    const NMOS: &str = "sg13g2_lv_nmos_dphibl";
    const PMOS: &str = "sg13g2_lv_pmos_dphibl";
    const CTL: &str = "sg13g2_lv_nmos_ctl";

    const GLOBAL_ROW: &str =
        "sg13g2_inv_1,Y,A,combinational,,fall,0.0186,0.001,12.3456,9.8765,0.4321,-0.4102,0.2210,-0.2001,0.0123,-0.0119,0.0045,-0.0040";

    fn names(multipliers: &[&str]) -> Vec<String> {
        multipliers.iter().map(|name| name.to_string()).collect()
    }

    fn change(values: [f64; 4]) -> Option<GlobalChange> {
        Some(GlobalChange {
            delay_plus: values[0] * 1e-12,
            delay_minus: values[1] * 1e-12,
            transition_plus: values[2] * 1e-12,
            transition_minus: values[3] * 1e-12,
        })
    }

    fn key(cell: &str, pin: &str, related_pin: &str, when: Option<&str>) -> TimingKey {
        TimingKey {
            cell: cell.to_string(),
            pin: pin.to_string(),
            related_pin: related_pin.to_string(),
            timing_type: None,
            timing_sense: None,
            when: when.map(str::to_string),
        }
    }

    fn two_groups() -> Vec<GlobalRow> {
        let inverter = key("sg13g2_inv_1", "Y", "A", None);
        let mux = key("sg13g2_mux2_2", "X", "A0", Some("!S"));
        let row = |key: &TimingKey, edge, slew: f64, load: f64, nominal: [f64; 2], changes| {
            GlobalRow::new(
                key,
                "combinational",
                edge,
                slew * 1e-9,
                load * 1e-12,
                nominal[0] * 1e-12,
                nominal[1] * 1e-12,
                changes,
            )
        };
        vec![
            row(
                &inverter,
                Edge::Fall,
                0.0186,
                0.001,
                [12.3456, 9.8765],
                vec![
                    change([0.4321, -0.4102, 0.2210, -0.2001]),
                    change([0.0123, -0.0119, 0.0045, -0.0040]),
                    None,
                ],
            ),
            row(
                &inverter,
                Edge::Rise,
                0.0186,
                0.001,
                [15.0, 11.25],
                vec![
                    change([-0.0210, 0.0205, -0.0100, 0.0098]),
                    change([0.6100, -0.5800, 0.4000, -0.3900]),
                    None,
                ],
            ),
            row(
                &mux,
                Edge::Rise,
                0.0186,
                0.001,
                [98.7654, 20.1234],
                vec![
                    change([1.2000, -1.1500, 0.3000, -0.2900]),
                    None,
                    change([0.0500, -0.0500, 0.0100, -0.0100]),
                ],
            ),
            row(
                &mux,
                Edge::Fall,
                0.0966,
                0.0324,
                [111.056, 29.963],
                vec![
                    change([2.5000, -2.4000, 0.8000, -0.7500]),
                    None,
                    change([0.0700, -0.0650, 0.0200, -0.0190]),
                ],
            ),
        ]
    }

    fn read_two(rows: &[&str]) -> Result<Global, String> {
        let header = global_header(&names(&[NMOS, PMOS]));
        read_global(&format!("{header}\n{}\n", rows.join("\n")), "x.csv")
    }

    #[test]
    fn global_header_for_two_multipliers() {
        let row = GlobalRow::new(
            &key("sg13g2_inv_1", "Y", "A", None),
            "combinational",
            Edge::Fall,
            0.0186e-9,
            1e-15,
            12e-12,
            9e-12,
            vec![
                change([1.0, -1.0, 0.5, -0.5]),
                change([0.1, -0.1, 0.05, -0.05]),
            ],
        );
        let text = write_global(&names(&[NMOS, PMOS]), &[row]).unwrap();
        assert_eq!(
            text.lines().next().unwrap(),
            "cell,pin,related_pin,timing_type,when,edge,slew_ns,load_pf,delay_ps,transition_ps,\
             sg13g2_lv_nmos_dphibl_delay_plus_ps,sg13g2_lv_nmos_dphibl_delay_minus_ps,\
             sg13g2_lv_nmos_dphibl_transition_plus_ps,sg13g2_lv_nmos_dphibl_transition_minus_ps,\
             sg13g2_lv_pmos_dphibl_delay_plus_ps,sg13g2_lv_pmos_dphibl_delay_minus_ps,\
             sg13g2_lv_pmos_dphibl_transition_plus_ps,sg13g2_lv_pmos_dphibl_transition_minus_ps"
        );
    }

    #[test]
    fn global_numbers_in_ps_to_four_decimals() {
        let row = GlobalRow::new(
            &key("sg13g2_buf_8", "X", "A", None),
            "combinational",
            Edge::Rise,
            0.0966e-9,
            0.0324e-12,
            123.45678e-12,
            20.00004e-12,
            vec![change([1.23454, -0.98767, 0.00016, -3.0])],
        );
        let text = write_global(&names(&[NMOS]), &[row]).unwrap();
        assert_eq!(
            text.lines().nth(1).unwrap(),
            "sg13g2_buf_8,X,A,combinational,,rise,0.0966,0.0324,123.4568,20.0000,1.2345,-0.9877,0.0002,-3.0000"
        );
        let back = read_global(&text, "x.csv").unwrap();
        let read = back.rows[0].changes[0].unwrap();
        assert!(close(read.delay_minus, -0.9877e-12));
        assert!(close(back.rows[0].delay, 123.4568e-12));
    }

    #[test]
    fn two_groups_written_and_read_back() {
        let multipliers = names(&[NMOS, PMOS, CTL]);
        let rows = two_groups();
        let text = write_global(&multipliers, &rows).unwrap();
        assert_eq!(text, TWO_GROUPS);

        let back = read_global(&text, "x.csv").unwrap();
        assert_eq!(back.file, "x.csv");
        assert_eq!(back.multipliers, multipliers);
        assert_eq!(back.rows.len(), 4);
        for (index, (read, written)) in back.rows.iter().zip(&rows).enumerate() {
            assert_eq!(read.line, index + 2);
            assert!(read.point().same(&written.point()));
            assert!(close(read.delay, written.delay));
            assert!(close(read.transition, written.transition));
            for (read, written) in read.changes.iter().zip(&written.changes) {
                match (read, written) {
                    (Some(read), Some(written)) => {
                        for (read, written) in read.values().iter().zip(written.values()) {
                            assert!(close(*read, written), "{read} against {written}");
                        }
                    }
                    (None, None) => {}
                    _ => panic!("line {} keeps other multipliers", index + 2),
                }
            }
        }
        assert_eq!(back.rows[0].changes[2], None);
        assert_eq!(back.rows[2].changes[1], None);
        assert_eq!(back.rows[2].when, "!S");
        assert_eq!(write_global(&back.multipliers, &back.rows).unwrap(), text);
    }

    #[test]
    fn global_file_read_by_path() {
        let path =
            Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/global/two_groups.global.csv");
        let global = read_global_file(&path).unwrap();
        assert_eq!(global.file, path.display().to_string());
        assert_eq!(global.multipliers, names(&[NMOS, PMOS, CTL]));
        assert_eq!(global.rows[3].edge, Edge::Fall);
        assert!(close(global.rows[3].load, 0.0324e-12));

        let missing =
            std::env::temp_dir().join(format!("kelt-no-global-{}.csv", std::process::id()));
        let error = read_global_file(&missing).unwrap_err();
        assert!(error.starts_with(&missing.display().to_string()), "{error}");
        assert_eq!(
            global_path(Path::new("samples/kelt_mos_tt_inv_1_lvf.lib")),
            Path::new("samples/kelt_mos_tt_inv_1_lvf.global.csv")
        );
    }

    #[test]
    fn global_headers_refused() {
        let read = |header: &str| read_global(&format!("{header}\n{GLOBAL_ROW}\n"), "x.csv");
        let groups = |multipliers: &[&str]| {
            format!(
                "{GLOBAL_KEY_HEADER},{}",
                multipliers
                    .iter()
                    .flat_map(|name| GLOBAL_SUFFIXES.map(|suffix| format!("{name}{suffix}")))
                    .collect::<Vec<_>>()
                    .join(",")
            )
        };
        assert_eq!(read_global("", "x.csv").unwrap_err(), "x.csv: empty file");

        let without_when = groups(&[NMOS, PMOS]).replacen(",when", "", 1);
        assert_eq!(
            read(&without_when).unwrap_err(),
            format!("x.csv:1: the header does not start with {GLOBAL_KEY_HEADER}")
        );
        assert!(read("cell,pin")
            .unwrap_err()
            .starts_with("x.csv:1: the header does not start with"));
        assert_eq!(
            read(GLOBAL_KEY_HEADER).unwrap_err(),
            "x.csv:1: the header has no multiplier columns"
        );

        let minus_first = groups(&[NMOS]).replacen(
            &format!("{NMOS}_delay_plus_ps,{NMOS}_delay_minus_ps"),
            &format!("{NMOS}_delay_minus_ps,{NMOS}_delay_plus_ps"),
            1,
        );
        assert_eq!(
            read(&minus_first).unwrap_err(),
            "x.csv:1: column 11 'sg13g2_lv_nmos_dphibl_delay_minus_ps' is not a multiplier's name followed by _delay_plus_ps"
        );
        assert!(read(&format!("{GLOBAL_KEY_HEADER},_delay_plus_ps"))
            .unwrap_err()
            .starts_with("x.csv:1: column 11 '_delay_plus_ps' is not"));
        let transitions_swapped = groups(&[NMOS]).replacen(
            &format!("{NMOS}_transition_plus_ps,{NMOS}_transition_minus_ps"),
            &format!("{NMOS}_transition_minus_ps,{NMOS}_transition_plus_ps"),
            1,
        );
        assert_eq!(
            read(&transitions_swapped).unwrap_err(),
            "x.csv:1: column 13 is 'sg13g2_lv_nmos_dphibl_transition_minus_ps' where sg13g2_lv_nmos_dphibl_transition_plus_ps belongs"
        );
        let mixed = groups(&[NMOS]).replacen(
            &format!("{NMOS}_delay_minus_ps"),
            &format!("{PMOS}_delay_minus_ps"),
            1,
        );
        assert!(read(&mixed)
            .unwrap_err()
            .starts_with("x.csv:1: column 12 is 'sg13g2_lv_pmos_dphibl_delay_minus_ps' where"));
        let three = groups(&[NMOS]).replacen(&format!(",{NMOS}_transition_minus_ps"), "", 1);
        assert_eq!(
            read(&three).unwrap_err(),
            "x.csv:1: the header ends where sg13g2_lv_nmos_dphibl_transition_minus_ps belongs"
        );
        let five = format!("{},{PMOS}_delay_plus_ps", groups(&[NMOS]));
        assert_eq!(
            read(&five).unwrap_err(),
            "x.csv:1: the header ends where sg13g2_lv_pmos_dphibl_delay_minus_ps belongs"
        );

        assert_eq!(
            read(&groups(&[NMOS, PMOS, NMOS])).unwrap_err(),
            "x.csv:1: multiplier sg13g2_lv_nmos_dphibl is named twice, at columns 11 and 19"
        );
        assert_eq!(
            read(&groups(&[NMOS, PMOS])).unwrap().multipliers,
            names(&[NMOS, PMOS])
        );
    }

    #[test]
    fn garbled_global_rows_fail_with_their_line() {
        assert_eq!(read_two(&[GLOBAL_ROW]).unwrap().rows.len(), 1);
        let short = GLOBAL_ROW.rsplit_once(',').unwrap().0;
        assert_eq!(
            read_two(&[GLOBAL_ROW, short]).unwrap_err(),
            "x.csv:3: 17 fields where the header has 18"
        );
        let long = format!("{GLOBAL_ROW},0.1");
        assert_eq!(
            read_two(&[GLOBAL_ROW, &long]).unwrap_err(),
            "x.csv:3: 19 fields where the header has 18"
        );
        assert_eq!(
            read_two(&[&GLOBAL_ROW.replace(",fall,", ",up,")]).unwrap_err(),
            "x.csv:2: edge 'up' is not rise or fall"
        );
        assert_eq!(
            read_two(&[&GLOBAL_ROW.replace(",0.001,", ",,")]).unwrap_err(),
            "x.csv:2: load_pf '' is not a number"
        );
        assert_eq!(
            read_two(&[&GLOBAL_ROW.replace(",12.3456,", ",abc,")]).unwrap_err(),
            "x.csv:2: delay_ps 'abc' is not a number"
        );
        assert_eq!(
            read_two(&[&GLOBAL_ROW.replace(",-0.4102,", ",-0.41.02,")]).unwrap_err(),
            "x.csv:2: sg13g2_lv_nmos_dphibl_delay_minus_ps '-0.41.02' is not a number"
        );
        assert_eq!(
            read_two(&[&GLOBAL_ROW.replace(",-0.0040", ",inf")]).unwrap_err(),
            "x.csv:2: sg13g2_lv_pmos_dphibl_transition_minus_ps 'inf' is not a number"
        );
    }

    #[test]
    fn partly_empty_multipliers_fail() {
        let one = GLOBAL_ROW.replace(",-0.2001,", ",,");
        assert_eq!(
            read_two(&[&one]).unwrap_err(),
            "x.csv:2: sg13g2_lv_nmos_dphibl has sg13g2_lv_nmos_dphibl_transition_minus_ps empty and its other fields filled"
        );
        let three = GLOBAL_ROW.replace(",-0.0119,0.0045,-0.0040", ",,,");
        assert_eq!(
            read_two(&[&three]).unwrap_err(),
            "x.csv:2: sg13g2_lv_pmos_dphibl has sg13g2_lv_pmos_dphibl_delay_minus_ps and \
             sg13g2_lv_pmos_dphibl_transition_plus_ps and sg13g2_lv_pmos_dphibl_transition_minus_ps \
             empty and its other fields filled"
        );
        let all = GLOBAL_ROW.replace(",0.0123,-0.0119,0.0045,-0.0040", ",,,,");
        let rise = GLOBAL_ROW.replace(",fall,", ",rise,");
        let global = read_two(&[&all, &rise]).unwrap();
        assert_eq!(global.rows[0].changes[1], None);
        assert!(global.rows[1].changes[1].is_some());
    }

    #[test]
    fn global_files_without_rows_or_changes_fail() {
        let header = global_header(&names(&[NMOS, PMOS]));
        assert_eq!(
            read_global(&format!("{header}\n"), "x.csv").unwrap_err(),
            "x.csv: no rows"
        );
        let all = GLOBAL_ROW.replace(",0.0123,-0.0119,0.0045,-0.0040", ",,,,");
        let rise = all.replace(",fall,", ",rise,");
        assert_eq!(
            read_two(&[&all, &rise]).unwrap_err(),
            "x.csv:1: multiplier sg13g2_lv_pmos_dphibl is empty in every row"
        );
    }

    #[test]
    fn a_second_global_row_for_a_point_fails() {
        let again = GLOBAL_ROW
            .replace(",0.0186,", ",0.01860,")
            .replace(",12.3456,", ",12.4,");
        assert_eq!(
            read_two(&[GLOBAL_ROW, &again]).unwrap_err(),
            "x.csv:3: a second row for sg13g2_inv_1 Y from A combinational fall at 0.0186 ns and 0.001 pF, first at line 2"
        );
        let when = GLOBAL_ROW.replace(",,fall", ",!B,fall");
        let when_again = when.replace(",12.3456,", ",12.4,");
        assert_eq!(
            read_two(&[&when, GLOBAL_ROW, &when_again]).unwrap_err(),
            "x.csv:4: a second row for sg13g2_inv_1 Y from A combinational when !B fall at 0.0186 ns and 0.001 pF, first at line 2"
        );
        // another edge, load or when is another point
        let rise = GLOBAL_ROW.replace(",fall,", ",rise,");
        let load = GLOBAL_ROW.replace(",0.001,", ",0.0011,");
        assert_eq!(
            read_two(&[GLOBAL_ROW, &rise, &load, &when])
                .unwrap()
                .rows
                .len(),
            4
        );
    }

    #[test]
    fn unwritable_global_files_refused() {
        let multipliers = names(&[NMOS, PMOS, CTL]);
        let rows = two_groups();

        let mut fewer = rows.clone();
        fewer[1].changes.pop();
        assert_eq!(
            write_global(&multipliers, &fewer).unwrap_err(),
            "the row for sg13g2_inv_1 Y from A combinational rise at 0.0186 ns and 0.001 pF has 2 changes for 3 multipliers"
        );
        let mut more = rows.clone();
        more[3].changes.push(None);
        assert!(write_global(&multipliers, &more)
            .unwrap_err()
            .ends_with("has 4 changes for 3 multipliers"));

        assert_eq!(
            write_global(&[], &rows).unwrap_err(),
            "no multipliers to write"
        );
        assert_eq!(
            write_global(&multipliers, &[]).unwrap_err(),
            "no rows to write"
        );
        assert_eq!(
            write_global(&names(&[NMOS, PMOS, NMOS]), &rows).unwrap_err(),
            "multiplier sg13g2_lv_nmos_dphibl is named twice"
        );
        assert_eq!(
            write_global(&names(&[NMOS, "a,b", CTL]), &rows).unwrap_err(),
            "multiplier 'a,b' cannot head a column"
        );
        assert_eq!(
            write_global(&names(&[NMOS, "", CTL]), &rows).unwrap_err(),
            "multiplier '' cannot head a column"
        );

        let mut without_ctl = rows.clone();
        without_ctl[2].changes[2] = None;
        without_ctl[3].changes[2] = None;
        assert_eq!(
            write_global(&multipliers, &without_ctl).unwrap_err(),
            "multiplier sg13g2_lv_nmos_ctl has no change in any row"
        );
        without_ctl[3].changes[2] = rows[3].changes[2];
        assert!(write_global(&multipliers, &without_ctl).is_ok());

        let mut not_a_number = rows.clone();
        not_a_number[0].delay = f64::NAN;
        assert!(write_global(&multipliers, &not_a_number)
            .unwrap_err()
            .ends_with("holds a value that is not a number"));
        let mut infinite = rows.clone();
        infinite[2].changes[2] = change([0.05, -0.05, f64::INFINITY, -0.01]);
        assert!(write_global(&multipliers, &infinite)
            .unwrap_err()
            .starts_with("the row for sg13g2_mux2_2 X from A0 combinational when !S rise"));

        let mut twice = rows.clone();
        twice[3] = rows[2].clone();
        assert_eq!(
            write_global(&multipliers, &twice).unwrap_err(),
            "a second row for sg13g2_mux2_2 X from A0 combinational when !S rise at 0.0186 ns and 0.001 pF"
        );
    }
}
