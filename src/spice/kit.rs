use std::collections::{BTreeMap, HashMap, HashSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

use super::cache::{self, Cache, KeyParts};

pub const PDK: &str = "ihp-sg13g2";

pub struct Simulator {
    pub pdk_root: PathBuf,
    pub kit: PathBuf,
    pub spiceinit: String,
    pub ngspice_version: String,
    pub search: Vec<PathBuf>,
    pub cache: Cache,
    pub run_dir: PathBuf,
    digests: Mutex<HashMap<PathBuf, String>>,
    reached: Mutex<HashMap<String, Vec<(String, String)>>>,
}

pub fn pdk_root() -> Result<PathBuf, String> {
    let root = std::env::var_os("PDK_ROOT")
        .filter(|value| !value.is_empty())
        .ok_or("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")?;
    let root = PathBuf::from(root);
    let kit = root.join(PDK);
    if !kit.is_dir() {
        return Err(format!(
            "{} does not exist; PDK_ROOT must hold the {PDK} kit",
            kit.display()
        ));
    }
    Ok(root)
}

pub fn ngspice_version() -> Result<String, String> {
    let output = Command::new("ngspice")
        .arg("-v")
        .output()
        .map_err(|error| format!("ngspice cannot be started ({error}); it must be on PATH"))?;
    let text = String::from_utf8_lossy(&output.stdout);
    text.lines()
        .find(|line| line.contains("ngspice-"))
        .and_then(|line| {
            line.split_whitespace()
                .find(|word| word.starts_with("ngspice-"))
        })
        .map(|word| word.to_string())
        .ok_or_else(|| "ngspice -v printed no version line".to_string())
}

pub fn spiceinit_with_one_thread(kit_text: &str) -> String {
    let mut text = kit_text.to_string();
    if !text.ends_with('\n') {
        text.push('\n');
    }
    text.push_str("set num_threads=1\n");
    text
}

fn expand(text: &str, pdk_root: &Path) -> String {
    let root = pdk_root.display().to_string();
    text.replace("$PDK_ROOT", &root).replace("$PDK", PDK)
}

fn unquote(text: &str) -> &str {
    text.trim().trim_matches(|c| c == '\'' || c == '"')
}

fn section_lines<'a>(text: &'a str, section: &str) -> Option<Vec<&'a str>> {
    let mut inside = false;
    let mut lines = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words.first().map(|word| word.to_ascii_lowercase());
        if !inside {
            if first.as_deref() == Some(".lib")
                && words.len() == 2
                && words[1].eq_ignore_ascii_case(section)
            {
                inside = true;
            }
            continue;
        }
        if first.as_deref() == Some(".endl") {
            return Some(lines);
        }
        lines.push(line);
    }
    None
}

impl Simulator {
    pub fn new(build: &Path) -> Result<Simulator, String> {
        let pdk_root = pdk_root()?;
        let kit = pdk_root.join(PDK);
        let ngspice_version = ngspice_version()?;
        let spiceinit_path = kit.join("libs.tech/ngspice/.spiceinit");
        let kit_spiceinit = fs::read_to_string(&spiceinit_path)
            .map_err(|error| format!("{}: {error}", spiceinit_path.display()))?;
        Ok(Simulator {
            search: vec![
                kit.join("libs.tech/ngspice/models"),
                kit.join("libs.ref/sg13g2_stdcell/spice"),
            ],
            pdk_root,
            kit,
            spiceinit: spiceinit_with_one_thread(&kit_spiceinit),
            ngspice_version,
            cache: Cache::new(&build.join("cache")),
            run_dir: build.join("run"),
            digests: Mutex::new(HashMap::new()),
            reached: Mutex::new(HashMap::new()),
        })
    }

    fn resolve(&self, name: &str) -> Result<PathBuf, String> {
        let name = expand(unquote(name), &self.pdk_root);
        let path = PathBuf::from(&name);
        if path.is_absolute() {
            return if path.is_file() {
                Ok(path)
            } else {
                Err(format!("{name} does not exist"))
            };
        }
        self.search
            .iter()
            .map(|dir| dir.join(&name))
            .find(|candidate| candidate.is_file())
            .ok_or_else(|| format!("{name} is not found in the kit's model or cell folders"))
    }

    fn file_digest(&self, path: &Path) -> Result<String, String> {
        if let Some(known) = self.digests.lock().unwrap().get(path) {
            return Ok(known.clone());
        }
        let data = fs::read(path).map_err(|error| format!("{}: {error}", path.display()))?;
        let value = cache::digest(&data);
        self.digests
            .lock()
            .unwrap()
            .insert(path.to_path_buf(), value.clone());
        Ok(value)
    }

    fn key_name(&self, path: &Path) -> String {
        path.strip_prefix(&self.pdk_root)
            .unwrap_or(path)
            .display()
            .to_string()
    }

    fn follow(
        &self,
        lines: &[&str],
        reached: &mut BTreeMap<String, String>,
        visited: &mut HashSet<(PathBuf, Option<String>)>,
    ) -> Result<(), String> {
        for line in lines {
            let words: Vec<&str> = line.split_whitespace().collect();
            let Some(first) = words.first() else { continue };
            let first = first.to_ascii_lowercase();
            let (file, section) = match (first.as_str(), words.len()) {
                (".include" | ".inc", 2) => (words[1], None),
                (".lib", 3) => (words[1], Some(words[2].to_string())),
                _ => continue,
            };
            let path = self.resolve(file)?;
            if !visited.insert((path.clone(), section.clone())) {
                continue;
            }
            reached.insert(self.key_name(&path), self.file_digest(&path)?);
            let text = fs::read_to_string(&path)
                .map_err(|error| format!("{}: {error}", path.display()))?;
            let inner: Vec<&str> = match &section {
                Some(section) => section_lines(&text, section)
                    .ok_or_else(|| format!("{} has no section {section}", path.display()))?,
                None => text.lines().collect(),
            };
            self.follow(&inner, reached, visited)?;
        }
        Ok(())
    }

    // Decks of one run share their include lines, so the model files are read and followed
    // once for each set of those lines, not once a deck.
    pub fn reached_files(&self, deck: &str) -> Result<Vec<(String, String)>, String> {
        let includes: Vec<&str> = deck
            .lines()
            .filter(|line| {
                let first = line
                    .split_whitespace()
                    .next()
                    .unwrap_or("")
                    .to_ascii_lowercase();
                matches!(first.as_str(), ".include" | ".inc" | ".lib")
            })
            .collect();
        let memo_key = includes.join("\n");
        if let Some(known) = self.reached.lock().unwrap().get(&memo_key) {
            return Ok(known.clone());
        }

        let mut reached = BTreeMap::new();
        let mut visited = HashSet::new();
        self.follow(&includes, &mut reached, &mut visited)?;
        for line in self.spiceinit.lines() {
            let mut words = line.split_whitespace();
            if words.next() == Some("osdi") {
                let rest: Vec<&str> = words.collect();
                let path = self.resolve(&rest.join(" "))?;
                reached.insert(self.key_name(&path), self.file_digest(&path)?);
            }
        }
        let files: Vec<(String, String)> = reached.into_iter().collect();
        self.reached.lock().unwrap().insert(memo_key, files.clone());
        Ok(files)
    }

    pub fn cache_key(&self, deck: &str) -> Result<String, String> {
        let files = self.reached_files(deck)?;
        Ok(cache::key(&KeyParts {
            deck,
            spiceinit: &self.spiceinit,
            files: &files,
            ngspice_version: &self.ngspice_version,
        }))
    }

    pub fn command(&self, deck: &Path) -> Command {
        let mut command = Command::new("ngspice");
        command
            .arg("-b")
            .arg(deck.file_name().expect("deck has a file name"))
            .current_dir(deck.parent().expect("deck has a folder"))
            .env("PDK", PDK)
            .env("PDK_ROOT", &self.pdk_root);
        command
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spiceinit_copy_runs_one_thread() {
        let text = spiceinit_with_one_thread("osdi 'a.osdi'");
        assert_eq!(text.lines().last(), Some("set num_threads=1"));
        assert!(text.starts_with("osdi 'a.osdi'\n"));
    }

    #[test]
    fn section_is_cut_at_endl() {
        let text = ".LIB mos_ff\n.include ff.lib\n.ENDL mos_ff\n.LIB mos_tt\n  .include sg13g2_moslv_mod.lib\n.ENDL mos_tt\n";
        assert_eq!(
            section_lines(text, "mos_tt").unwrap(),
            vec!["  .include sg13g2_moslv_mod.lib"]
        );
        assert!(section_lines(text, "mos_ss").is_none());
    }
}
