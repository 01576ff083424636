// -----------------------------------------------------------------------------
// session.rs : one ngspice process fed command by command
// -----------------------------------------------------------------------------

use std::fs::File;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};

use crate::{error, Result};

const MARK: &str = "escrow_block_done";

// ngspice in pipe mode keeps the circuit and the kit models loaded, so every
// transient after the first costs only its own simulation time.
pub struct Session {
    child: Child,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
    log: File,
    folder: PathBuf,
    blocks: usize,
}

fn io(folder: &Path, what: impl std::fmt::Display) -> crate::Error {
    crate::Error(format!("{}: {what}", folder.display()))
}

// Lines that void a session. A failed measure is left to the caller, which
// asks for each figure by name and fails on a missing one.
fn fatal(line: &str) -> bool {
    let text = line.trim_start();
    if text.contains("measure") || text.starts_with("meas ") {
        return false;
    }
    text.starts_with("Error")
        || text.starts_with("error")
        || text.contains("Timestep too small")
        || text.contains("simulation(s) aborted")
        || text.contains("could not find a valid modelname")
        || text.contains("is not available")
        || text.contains("Unknown parameter")
        || text.contains("unknown subckt")
}

impl Session {
    // Writes deck.sp and a .spiceinit with one thread into folder, and loads
    // the deck.
    pub fn start(folder: &Path, deck: &str) -> Result<Session> {
        std::fs::create_dir_all(folder).map_err(|e| io(folder, e))?;
        std::fs::write(folder.join("deck.sp"), deck).map_err(|e| io(folder, e))?;
        std::fs::write(folder.join(".spiceinit"), "set num_threads=1\n").map_err(|e| io(folder, e))?;
        let log = File::create(folder.join("session.log")).map_err(|e| io(folder, e))?;

        // stderr joins stdout so that errors arrive in order with the marks
        let mut child = Command::new("sh")
            .arg("-c")
            .arg("exec ngspice -p deck.sp 2>&1")
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .spawn()
            .map_err(|e| crate::Error(format!("ngspice did not start: {e}")))?;
        let input = child.stdin.take().ok_or_else(|| io(folder, "no pipe to ngspice"))?;
        let output = BufReader::new(child.stdout.take().ok_or_else(|| io(folder, "no pipe from ngspice"))?);
        let mut session = Session { child, input, output, log, folder: folder.to_path_buf(), blocks: 0 };
        session.run("echo loaded")?;
        Ok(session)
    }

    // Sends commands and returns what ngspice printed for them.
    pub fn run(&mut self, commands: &str) -> Result<String> {
        self.blocks += 1;
        let mark = format!("{MARK}_{}", self.blocks);
        writeln!(self.input, "{commands}\necho {mark}").map_err(|e| io(&self.folder, e))?;
        self.input.flush().map_err(|e| io(&self.folder, e))?;

        let mut text = String::new();
        loop {
            let mut line = String::new();
            let count = self.output.read_line(&mut line).map_err(|e| io(&self.folder, e))?;
            if count == 0 {
                self.log.write_all(text.as_bytes()).ok();
                let status = self.child.wait().map(|s| s.to_string()).unwrap_or_default();
                return error(format!(
                    "ngspice stopped in {} ({status}), see session.log",
                    self.folder.display()
                ));
            }
            if line.trim() == mark {
                break;
            }
            text.push_str(&line);
        }
        self.log.write_all(text.as_bytes()).map_err(|e| io(&self.folder, e))?;
        if let Some(line) = text.lines().find(|l| fatal(l)) {
            return error(format!("ngspice in {}: {}", self.folder.display(), line.trim()));
        }
        Ok(text)
    }

    pub fn finish(mut self) -> Result<()> {
        writeln!(self.input, "quit").ok();
        self.input.flush().ok();
        let mut rest = String::new();
        while self.output.read_line(&mut rest).unwrap_or(0) > 0 {}
        self.log.write_all(rest.as_bytes()).ok();
        self.child.wait().map_err(|e| io(&self.folder, e))?;
        Ok(())
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        if let Ok(None) = self.child.try_wait() {
            self.child.kill().ok();
            self.child.wait().ok();
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_lines_are_fatal_but_failed_measures_are_not() {
        assert!(fatal("Error on line 4 : x1 a b INV_9"));
        assert!(fatal("doAnalyses: TRAN:  Timestep too small; time = 1e-09"));
        assert!(fatal("Warning from checkvalid: vector nosuch is not available or has zero length."));
        assert!(!fatal("Error: measure  d_r_1_2  when(WHEN) : out of interval"));
        assert!(!fatal(" meas tran d_r_1_2 when v(y)=0.9 rise=1 failed!"));
        assert!(!fatal("d_r_1_2             =  1.2e-10"));
    }
}
