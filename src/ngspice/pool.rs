// Worker pool, one simulator and one run folder per worker

use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

use anyhow::{Result, anyhow};

use super::Simulator;

// ngspice parses decks on the calling thread
const STACK_BYTES: usize = 16 << 20;

pub struct Pool {
    root: PathBuf,
    slots: Vec<Mutex<Option<Simulator>>>,
    progress: Option<String>,
}

/// A job's result and the worker that ran it
pub struct Done<R> {
    pub result: Result<R>,
    pub worker: usize,
}

impl Pool {
    // 0 workers: one per core
    pub fn new(root: &Path, workers: usize) -> Result<Pool> {
        let workers = if workers == 0 {
            std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
        } else {
            workers
        };
        Ok(Pool { root: root.to_path_buf(), slots: (0..workers).map(|_| Mutex::new(None)).collect(), progress: None })
    }

    /// Prints on stderr, as jobs finish, how many are done and the time taken
    pub fn with_progress(mut self, label: &str) -> Pool {
        self.progress = Some(label.to_string());
        self
    }

    pub fn workers(&self) -> usize {
        self.slots.len()
    }

    pub fn run<J, R, F>(&self, jobs: &[J], work: F) -> Vec<Result<R>>
    where
        J: Sync,
        R: Send,
        F: Fn(&mut Simulator, &J) -> Result<R> + Sync,
    {
        self.run_jobs(jobs, |sim, _, job| work(sim, job)).into_iter().map(|done| done.result).collect()
    }

    // Workers take the jobs in their order from one queue, so a list sorted by
    // deck lets a worker keep its deck. Results come back in the order of
    // `jobs`, so nothing written depends on scheduling. A worker whose
    // simulator exited opens a fresh copy, and one whose job failed loads its
    // next deck afresh.
    pub fn run_jobs<J, R, F>(&self, jobs: &[J], work: F) -> Vec<Done<R>>
    where
        J: Sync,
        R: Send,
        F: Fn(&mut Simulator, usize, &J) -> Result<R> + Sync,
    {
        let started = Instant::now();
        let next = AtomicUsize::new(0);
        let finished = AtomicUsize::new(0);
        let results: Vec<Mutex<Option<Done<R>>>> = jobs.iter().map(|_| Mutex::new(None)).collect();
        let workers = self.slots.len().min(jobs.len());

        std::thread::scope(|scope| {
            for index in 0..workers {
                let (next, finished, results, work) = (&next, &finished, &results, &work);
                std::thread::Builder::new()
                    .name(format!("ngspice-{index}"))
                    .stack_size(STACK_BYTES)
                    .spawn_scoped(scope, move || {
                        loop {
                            let position = next.fetch_add(1, Ordering::SeqCst);
                            let Some(job) = jobs.get(position) else { break };
                            let result = self.work_on(index, job, work);
                            if let Ok(mut slot) = results[position].lock() {
                                *slot = Some(Done { result, worker: index });
                            }
                            let done = finished.fetch_add(1, Ordering::SeqCst) + 1;
                            if let Some(label) = &self.progress {
                                eprintln!(
                                    "{label}: {done} of {} jobs done, {:.0} s",
                                    jobs.len(),
                                    started.elapsed().as_secs_f64()
                                );
                            }
                        }
                    })
                    .expect("cannot start a worker thread");
            }
        });

        results
            .into_iter()
            .map(|slot| {
                slot.into_inner()
                    .ok()
                    .flatten()
                    .unwrap_or_else(|| Done { result: Err(anyhow!("a worker stopped before its job finished")), worker: 0 })
            })
            .collect()
    }

    fn work_on<J, R, F>(&self, index: usize, job: &J, work: &F) -> Result<R>
    where
        F: Fn(&mut Simulator, usize, &J) -> Result<R>,
    {
        let mut slot = self.slots[index].lock().map_err(|_| anyhow!("worker {index} lock poisoned"))?;
        if slot.as_ref().is_none_or(|s| s.is_dead()) {
            *slot = Some(Simulator::open(&self.root.join(format!("worker-{index}")))?);
        }
        let simulator = slot.as_mut().unwrap();
        let result = work(simulator, index, job);
        if simulator.is_dead() {
            *slot = None;
        } else if result.is_err() {
            simulator.forget_deck();
        }
        result
    }
}
