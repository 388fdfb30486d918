use std::collections::{BTreeMap, VecDeque};
use std::fs;
use std::io::IsTerminal;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use super::kit::Simulator;
use super::output::{parse_values, render_values};
use super::process::run_logged;

pub struct Job {
    pub label: String,
    pub deck: String,
}

#[derive(Clone, Debug)]
pub struct Outcome {
    pub values: BTreeMap<String, f64>,
    pub cached: bool,
    pub crashes: usize,
    pub wall_seconds: f64,
    pub cpu_seconds: f64,
    pub peak_megabytes: f64,
}

const WORKER_MEMORY_MB: u64 = 512;

fn available_memory_mb() -> Option<u64> {
    let text = fs::read_to_string("/proc/meminfo").ok()?;
    let line = text
        .lines()
        .find(|line| line.starts_with("MemAvailable:"))?;
    let kilobytes: u64 = line.split_whitespace().nth(1)?.parse().ok()?;
    Some(kilobytes / 1024)
}

pub fn default_workers() -> usize {
    let cores = std::thread::available_parallelism()
        .map(|n| n.get())
        .unwrap_or(1);
    let by_memory = available_memory_mb()
        .map(|mb| (mb / WORKER_MEMORY_MB) as usize)
        .unwrap_or(cores);
    cores.min(by_memory).max(1)
}

fn keep_failed(simulator: &Simulator, key: &str, deck: &str, log: &str) -> String {
    let folder = simulator.run_dir.with_file_name("failed");
    let name = &key[..key.len().min(16)];
    let kept = fs::create_dir_all(&folder)
        .and_then(|_| fs::write(folder.join(format!("{name}.sp")), deck))
        .and_then(|_| fs::write(folder.join(format!("{name}.log")), log));
    match kept {
        Ok(()) => format!("deck and log kept as {}/{name}.*", folder.display()),
        Err(error) => format!("deck not kept: {error}"),
    }
}

fn run_one(simulator: &Simulator, folder: &Path, job: &Job) -> Result<Outcome, String> {
    let key = simulator
        .cache_key(&job.deck)
        .map_err(|error| format!("{}: {error}", job.label))?;
    if let Some(text) = simulator.cache.load(&key) {
        return Ok(Outcome {
            values: parse_values(&text),
            cached: true,
            crashes: 0,
            wall_seconds: 0.0,
            cpu_seconds: 0.0,
            peak_megabytes: 0.0,
        });
    }

    let deck = folder.join("deck.sp");
    let log = folder.join("deck.log");
    fs::write(&deck, &job.deck).map_err(|error| format!("{}: {error}", deck.display()))?;

    // ngspice has once ended with exit code 1 and "no simulations run" on a deck that ran clean
    // 549 times afterwards, so a failed run is kept under failed/ and run once more. A second
    // failure fails the job.
    let mut crashes = 0;
    let (finished, text) = loop {
        let finished = run_logged(&mut simulator.command(&deck), &log)
            .map_err(|error| format!("{}: ngspice could not be run: {error}", job.label))?;
        let text =
            fs::read_to_string(&log).map_err(|error| format!("{}: {error}", log.display()))?;
        if finished.success {
            break (finished, text);
        }
        crashes += 1;
        let kept = keep_failed(simulator, &key, &job.deck, &text);
        if crashes > 1 {
            let tail: Vec<&str> = text.lines().rev().take(5).collect();
            let tail: Vec<&str> = tail.into_iter().rev().collect();
            return Err(format!(
                "{}: ngspice ended with {} twice ({kept}): {}",
                job.label,
                finished.status,
                tail.join(" | ")
            ));
        }
    };

    let values = parse_values(&text);
    simulator
        .cache
        .store(&key, &render_values(&values))
        .map_err(|error| format!("cache: {error}"))?;
    Ok(Outcome {
        values,
        cached: false,
        crashes,
        wall_seconds: finished.wall_seconds,
        cpu_seconds: finished.cpu_seconds,
        peak_megabytes: finished.peak_megabytes,
    })
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Progress {
    Rewrite,
    Finish,
    Line,
    Silent,
}

// A terminal gets one line that is rewritten, and a log a line at each tenth of the pass.
pub fn progress(finished: usize, total: usize, terminal: bool) -> Progress {
    let tenth = |count: usize| count * 10 / total.max(1);
    match (terminal, finished >= total) {
        (true, true) => Progress::Finish,
        (true, false) => Progress::Rewrite,
        (false, true) => Progress::Line,
        (false, false) if tenth(finished) > tenth(finished - 1) => Progress::Line,
        (false, false) => Progress::Silent,
    }
}

pub fn run_all(
    simulator: &Simulator,
    jobs: Vec<Job>,
    workers: usize,
    command: &str,
    stage: &str,
) -> Vec<Result<Outcome, String>> {
    let terminal = std::io::stderr().is_terminal();
    let total = jobs.len();
    let queue: Mutex<VecDeque<(usize, Job)>> = Mutex::new(jobs.into_iter().enumerate().collect());
    let results: Mutex<Vec<Option<Result<Outcome, String>>>> =
        Mutex::new((0..total).map(|_| None).collect());
    let done = AtomicUsize::new(0);
    let workers = workers.max(1).min(total.max(1));

    std::thread::scope(|scope| {
        for worker in 0..workers {
            let queue = &queue;
            let results = &results;
            let done = &done;
            scope.spawn(move || {
                // Another kelt run on the same build folder has workers of the same numbers, so
                // each folder carries the process id.
                let folder = simulator
                    .run_dir
                    .join(format!("{}-w{worker}", std::process::id()));
                let prepared = fs::create_dir_all(&folder)
                    .and_then(|_| fs::write(folder.join(".spiceinit"), &simulator.spiceinit))
                    .map_err(|error| format!("{}: {error}", folder.display()));
                loop {
                    let Some((index, job)) = queue.lock().unwrap().pop_front() else {
                        break;
                    };
                    let result = match &prepared {
                        Ok(()) => run_one(simulator, &folder, &job),
                        Err(error) => Err(error.clone()),
                    };
                    results.lock().unwrap()[index] = Some(result);
                    let finished = done.fetch_add(1, Ordering::SeqCst) + 1;
                    let line = format!("{command}: {stage}: {finished} of {total} jobs done");
                    match progress(finished, total, terminal) {
                        Progress::Rewrite => eprint!("\r{line}\x1b[K"),
                        Progress::Finish => eprintln!("\r{line}\x1b[K"),
                        Progress::Line => eprintln!("{line}"),
                        Progress::Silent => {}
                    }
                }
            });
        }
    });

    results
        .into_inner()
        .unwrap()
        .into_iter()
        .map(|result| result.unwrap_or_else(|| Err("job was not run".to_string())))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lines(total: usize) -> usize {
        (1..=total)
            .filter(|finished| progress(*finished, total, false) == Progress::Line)
            .count()
    }

    #[test]
    fn log_gets_a_line_a_tenth() {
        assert_eq!(lines(76), 10);
        assert_eq!(lines(1000), 10);
        assert_eq!(lines(3), 3);
        assert_eq!(lines(1), 1);
        assert_eq!(progress(76, 76, false), Progress::Line);
        assert_eq!(progress(7, 76, false), Progress::Silent);
        assert_eq!(progress(8, 76, false), Progress::Line);
    }

    #[test]
    fn terminal_line_is_rewritten_until_the_last_job() {
        assert_eq!(progress(1, 76, true), Progress::Rewrite);
        assert_eq!(progress(75, 76, true), Progress::Rewrite);
        assert_eq!(progress(76, 76, true), Progress::Finish);
    }
}
