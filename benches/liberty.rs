use std::path::PathBuf;
use std::time::{Duration, Instant};

use kelt::char::cell::{KIT_LIBERTY_FILES as FILES, KIT_LIBERTY_FOLDER as FOLDER};

const REPEATS: usize = 7;

fn median(mut times: Vec<Duration>) -> f64 {
    times.sort();
    times[times.len() / 2].as_secs_f64() * 1e3
}

fn main() {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
    let paths: Vec<PathBuf> = FILES
        .iter()
        .map(|name| PathBuf::from(&root).join(FOLDER).join(name))
        .collect();

    println!("| file | size (bytes) | read (ms) | parse (ms) | write (ms) |");
    println!("|---|---|---|---|---|");
    let mut totals = [Vec::new(), Vec::new(), Vec::new()];
    for _ in 0..REPEATS {
        let (mut read, mut parse, mut write) = (Duration::ZERO, Duration::ZERO, Duration::ZERO);
        for path in &paths {
            let start = Instant::now();
            let text = std::fs::read_to_string(path).expect("cannot read a kit file");
            read += start.elapsed();
            let start = Instant::now();
            let doc = kelt::liberty::parse(&text, &path.display().to_string())
                .unwrap_or_else(|error| panic!("{error}"));
            parse += start.elapsed();
            let start = Instant::now();
            std::hint::black_box(kelt::liberty::write(&doc));
            write += start.elapsed();
        }
        totals[0].push(read);
        totals[1].push(parse);
        totals[2].push(write);
    }

    for (name, path) in FILES.iter().zip(&paths) {
        let size = std::fs::metadata(path)
            .expect("cannot read a kit file")
            .len();
        let mut times = [Vec::new(), Vec::new(), Vec::new()];
        for _ in 0..REPEATS {
            let start = Instant::now();
            let text = std::fs::read_to_string(path).expect("cannot read a kit file");
            times[0].push(start.elapsed());
            let start = Instant::now();
            let doc = kelt::liberty::parse(&text, name).unwrap_or_else(|error| panic!("{error}"));
            times[1].push(start.elapsed());
            let start = Instant::now();
            std::hint::black_box(kelt::liberty::write(&doc));
            times[2].push(start.elapsed());
        }
        let [read, parse, write] = times.map(median);
        println!("| {name} | {size} | {read:.1} | {parse:.1} | {write:.1} |");
    }
    let [read, parse, write] = totals.map(median);
    println!("| all six in turn | | {read:.1} | {parse:.1} | {write:.1} |");
    println!("median of {REPEATS} runs, one thread");
}
