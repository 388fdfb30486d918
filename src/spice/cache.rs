use std::fs;
use std::io;
use std::path::{Path, PathBuf};

use sha2::{Digest, Sha256};

pub fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

pub fn digest(data: &[u8]) -> String {
    hex(&Sha256::digest(data))
}

pub struct KeyParts<'a> {
    pub deck: &'a str,
    pub spiceinit: &'a str,
    pub files: &'a [(String, String)],
    pub ngspice_version: &'a str,
}

pub fn key(parts: &KeyParts) -> String {
    let mut hasher = Sha256::new();
    for (label, text) in [
        ("deck", parts.deck),
        ("spiceinit", parts.spiceinit),
        ("ngspice", parts.ngspice_version),
    ] {
        hasher.update(label.as_bytes());
        hasher.update((text.len() as u64).to_le_bytes());
        hasher.update(text.as_bytes());
    }
    for (name, file_digest) in parts.files {
        hasher.update(b"file");
        hasher.update((name.len() as u64).to_le_bytes());
        hasher.update(name.as_bytes());
        hasher.update(file_digest.as_bytes());
    }
    hex(&hasher.finalize())
}

pub struct Cache {
    pub dir: PathBuf,
}

impl Cache {
    pub fn new(dir: &Path) -> Cache {
        Cache {
            dir: dir.to_path_buf(),
        }
    }

    fn path(&self, key: &str) -> PathBuf {
        self.dir.join(&key[..2]).join(format!("{key}.txt"))
    }

    pub fn load(&self, key: &str) -> Option<String> {
        fs::read_to_string(self.path(key)).ok()
    }

    pub fn store(&self, key: &str, text: &str) -> io::Result<()> {
        let path = self.path(key);
        let parent = path.parent().expect("cache path has a folder");
        fs::create_dir_all(parent)?;
        let temporary = parent.join(format!(".{key}.{}", std::process::id()));
        fs::write(&temporary, text)?;
        fs::rename(&temporary, &path)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parts<'a>(deck: &'a str, spiceinit: &'a str, files: &'a [(String, String)]) -> KeyParts<'a> {
        KeyParts {
            deck,
            spiceinit,
            files,
            ngspice_version: "ngspice-45",
        }
    }

    #[test]
    fn key_follows_every_part() {
        let files = vec![("cornerMOSlv.lib".to_string(), digest(b"model"))];
        let other_files = vec![("cornerMOSlv.lib".to_string(), digest(b"model changed"))];
        let base = key(&parts(
            "deck",
            "osdi psp103.osdi\nset num_threads=1\n",
            &files,
        ));
        assert_ne!(
            base,
            key(&parts(
                "deck ",
                "osdi psp103.osdi\nset num_threads=1\n",
                &files
            ))
        );
        assert_ne!(
            base,
            key(&parts(
                "deck",
                "osdi psp103.osdi\nset num_threads=1\noption klu\n",
                &files
            ))
        );
        assert_ne!(
            base,
            key(&parts(
                "deck",
                "osdi psp103.osdi\nset num_threads=1\n",
                &other_files
            ))
        );
        let mut other_version = parts("deck", "osdi psp103.osdi\nset num_threads=1\n", &files);
        other_version.ngspice_version = "ngspice-44";
        assert_ne!(base, key(&other_version));
        assert_eq!(
            base,
            key(&parts(
                "deck",
                "osdi psp103.osdi\nset num_threads=1\n",
                &files
            ))
        );
    }

    #[test]
    fn parts_cannot_be_shifted_between_fields() {
        let files: Vec<(String, String)> = Vec::new();
        assert_ne!(
            key(&parts("ab", "c", &files)),
            key(&parts("a", "bc", &files))
        );
    }

    #[test]
    fn store_and_load() {
        let dir = std::env::temp_dir().join(format!("kelt-cache-test-{}", std::process::id()));
        let cache = Cache::new(&dir);
        let key = digest(b"x");
        assert!(cache.load(&key).is_none());
        cache.store(&key, "a = 1\n").unwrap();
        assert_eq!(cache.load(&key).unwrap(), "a = 1\n");
        fs::remove_dir_all(&dir).unwrap();
    }
}
