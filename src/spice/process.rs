use std::fs::File;
use std::io;
use std::path::Path;
use std::process::Command;
use std::time::Instant;

#[repr(C)]
#[derive(Default)]
struct TimeValue {
    seconds: i64,
    microseconds: i64,
}

#[repr(C)]
#[derive(Default)]
struct ResourceUsage {
    user: TimeValue,
    system: TimeValue,
    max_resident_kilobytes: i64,
    rest: [i64; 13],
}

extern "C" {
    fn wait4(pid: i32, status: *mut i32, options: i32, usage: *mut ResourceUsage) -> i32;
}

pub struct Finished {
    pub success: bool,
    pub status: String,
    pub wall_seconds: f64,
    pub cpu_seconds: f64,
    pub peak_megabytes: f64,
}

// The child is reaped with wait4 rather than Child::wait so that its own CPU time and peak
// resident size are known; std gives neither.
pub fn run_logged(command: &mut Command, log: &Path) -> io::Result<Finished> {
    let log_file = File::create(log)?;
    let errors = log_file.try_clone()?;
    let start = Instant::now();
    let child = command.stdout(log_file).stderr(errors).spawn()?;
    let pid = child.id() as i32;

    let mut status: i32 = 0;
    let mut usage = ResourceUsage::default();
    let result = loop {
        let result = unsafe { wait4(pid, &mut status, 0, &mut usage) };
        if result == -1 && io::Error::last_os_error().kind() == io::ErrorKind::Interrupted {
            continue;
        }
        break result;
    };
    if result != pid {
        return Err(io::Error::last_os_error());
    }
    let wall_seconds = start.elapsed().as_secs_f64();

    let exited = status & 0x7f == 0;
    let code = (status >> 8) & 0xff;
    let signal = status & 0x7f;
    let status_text = if exited {
        format!("exit code {code}")
    } else {
        format!("killed by signal {signal}")
    };
    let cpu_seconds = usage.user.seconds as f64
        + usage.user.microseconds as f64 * 1e-6
        + usage.system.seconds as f64
        + usage.system.microseconds as f64 * 1e-6;
    Ok(Finished {
        success: exited && code == 0,
        status: status_text,
        wall_seconds,
        cpu_seconds,
        peak_megabytes: usage.max_resident_kilobytes as f64 / 1024.0,
    })
}
