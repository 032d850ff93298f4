// Worker pool, one simulator and one run folder per worker

use std::path::{Path, PathBuf};
use std::sync::Mutex;

use anyhow::{Context, Result, anyhow};
use rayon::prelude::*;

use super::Simulator;

pub struct Pool {
    root: PathBuf,
    threads: rayon::ThreadPool,
    slots: Vec<Mutex<Option<Simulator>>>,
}

impl Pool {
    // 0 workers: one per core
    pub fn new(root: &Path, workers: usize) -> Result<Pool> {
        let workers = if workers == 0 {
            std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
        } else {
            workers
        };
        let threads = rayon::ThreadPoolBuilder::new()
            .num_threads(workers)
            .thread_name(|index| format!("ngspice-{index}"))
            .build()
            .context("cannot start the worker threads")?;
        Ok(Pool {
            root: root.to_path_buf(),
            threads,
            slots: (0..workers).map(|_| Mutex::new(None)).collect(),
        })
    }

    pub fn workers(&self) -> usize {
        self.slots.len()
    }

    // Results come back in the order of `jobs`, so nothing written depends on
    // scheduling. A worker whose simulator exited loads a fresh copy.
    pub fn run<J, R, F>(&self, jobs: &[J], work: F) -> Vec<Result<R>>
    where
        J: Sync,
        R: Send,
        F: Fn(&mut Simulator, &J) -> Result<R> + Sync,
    {
        self.threads.install(|| {
            jobs.par_iter()
                .with_max_len(1)
                .map(|job| {
                    let index = rayon::current_thread_index().unwrap_or(0);
                    let mut slot = self.slots[index].lock().map_err(|_| anyhow!("worker {index} lock poisoned"))?;
                    if slot.as_ref().is_none_or(|s| s.is_dead()) {
                        *slot = Some(Simulator::open(&self.root.join(format!("worker-{index}")))?);
                    }
                    let simulator = slot.as_mut().unwrap();
                    let result = work(simulator, job);
                    if simulator.is_dead() {
                        *slot = None;
                    }
                    result
                })
                .collect()
        })
    }
}
