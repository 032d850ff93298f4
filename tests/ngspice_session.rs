use pufade::ngspice::{Pool, Simulator};

fn rc_deck(title: &str) -> Vec<String> {
    [
        title,
        "V1 in 0 pulse(0 1 10p 10p 10p 1n 2n)",
        "R1 in out 1k",
        "C1 out 0 100f",
        ".end",
    ]
    .iter()
    .map(|s| s.to_string())
    .collect()
}

fn run_folder(name: &str) -> std::path::PathBuf {
    let folder = std::path::Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

#[test]
fn transient_and_alter() {
    let mut sim = Simulator::open(&run_folder("session-alter")).unwrap();
    sim.load(&rc_deck("* rc step")).unwrap();
    sim.run("tran 1p 1n 0 10p", 100_000).unwrap();
    let time = sim.vector("time").unwrap();
    let out = sim.vector("v(out)").unwrap();
    assert!(*time.last().unwrap() >= 1e-9 * (1.0 - 1e-9));
    let first = *out.last().unwrap();

    sim.command("alter r1 2k").unwrap();
    sim.run("tran 1p 1n 0 10p", 100_000).unwrap();
    let second = *sim.vector("v(out)").unwrap().last().unwrap();
    assert!(second < first, "a slower RC must charge less: {second} against {first}");
}

#[test]
fn one_thread() {
    let mut sim = Simulator::open(&run_folder("session-threads")).unwrap();
    assert_eq!(sim.variable("num_threads").unwrap(), "1");
}

#[test]
fn point_budget_halts_the_run() {
    let mut sim = Simulator::open(&run_folder("session-budget")).unwrap();
    sim.load(&rc_deck("* rc budget")).unwrap();
    let error = sim.run("tran 1p 10n 0 1p", 500).unwrap_err().to_string();
    assert!(error.contains("budget of 500"), "{error}");

    // the same instance still runs a point within its budget
    sim.run("tran 1p 1n 0 10p", 100_000).unwrap();
}

#[test]
fn exit_marks_the_instance_dead_and_the_next_job_runs() {
    let pool = Pool::new(&run_folder("session-exit"), 1).unwrap();
    let jobs = ["quit", "fine"];
    let results = pool.run(&jobs, |sim, job| {
        if *job == "quit" {
            let mut deck = rc_deck("* exits while loading");
            deck.insert(deck.len() - 1, ".control".into());
            deck.insert(deck.len() - 1, "quit".into());
            deck.insert(deck.len() - 1, ".endc".into());
            sim.load(&deck)?;
            sim.run("op", 10)?;
            Ok(0.0)
        } else {
            sim.load(&rc_deck("* after the exit"))?;
            sim.run("op", 10)?;
            sim.scalar("v(out)")
        }
    });
    let error = results[0].as_ref().unwrap_err().to_string();
    assert!(error.contains("exited"), "{error}");
    if let Err(e) = &results[1] { panic!("{e:#}"); }
}

#[test]
fn quit_calls_the_exit_callback() {
    let mut sim = Simulator::open(&run_folder("session-quit")).unwrap();
    let error = sim.command("quit").unwrap_err().to_string();
    assert!(sim.is_dead() && error.contains("exited"), "{error}");
    assert!(sim.run("op", 10).is_err());
}

#[test]
fn alter_of_a_missing_device_fails() {
    let mut sim = Simulator::open(&run_folder("session-bad-alter")).unwrap();
    sim.load(&rc_deck("* rc alter")).unwrap();
    for command in ["alter cload_y = 1e-12", "alter @vin_q[pwl] = [ 0 0 1n 1 ]"] {
        let error = sim.command(command).unwrap_err().to_string();
        assert!(error.contains("no such device"), "{command}: {error}");
    }

    // the circuit is void until it is loaded again
    let error = sim.run("tran 1p 1n 0 10p", 100_000).unwrap_err().to_string();
    assert!(error.contains("not run"), "{error}");
    sim.load(&rc_deck("* rc alter")).unwrap();
    sim.run("tran 1p 1n 0 10p", 100_000).unwrap();
}

#[test]
fn run_after_a_failed_option_fails() {
    let mut sim = Simulator::open(&run_folder("session-bad-option")).unwrap();
    sim.load(&rc_deck("* rc option")).unwrap();
    assert!(sim.command("option reltol=abc").is_err());
    assert!(sim.run("tran 1p 1n 0 10p", 100_000).is_err());
}

#[test]
fn a_stop_condition_pauses_the_run_where_it_holds() {
    let mut sim = Simulator::open(&run_folder("session-stop-when")).unwrap();
    sim.load(&rc_deck("* rc stop when")).unwrap();

    // out reaches 0.5 V near the ramp's middle plus ln 2 RC: 15 ps + 69.3 ps
    let ended = sim.run_until("tran 1p 1n 0 1p", "time > 30p when out > 0.5", 100_000).unwrap();
    assert_eq!(ended, pufade::ngspice::RunEnd::Stopped);
    let time = sim.vector("time").unwrap();
    let last = *time.last().unwrap();
    assert!(last > 84e-12 && last < 86e-12, "stopped at {last:e} s");

    // both clauses must hold: out passes 0.5 V long before 0.5 ns
    sim.run_until("tran 1p 1n 0 1p", "time > 500p when out > 0.5", 100_000).unwrap();
    let last = *sim.vector("time").unwrap().last().unwrap();
    assert!((500e-12..502e-12).contains(&last), "stopped at {last:e} s");

    // a condition that never holds lets the run reach its stop time
    let ended = sim.run_until("tran 1p 1n 0 10p", "out > 2", 100_000).unwrap();
    assert_eq!(ended, pufade::ngspice::RunEnd::Finished);
}

// A run this short can end, and print that it was paused, before bg_tran
// returns, which must not fail the run.
#[test]
fn a_run_that_stops_at_once_is_not_an_error() {
    let mut sim = Simulator::open(&run_folder("session-stop-at-once")).unwrap();
    sim.load(&rc_deck("* rc stop at once")).unwrap();
    for _ in 0..300 {
        let ended = sim.run_until("tran 1p 1n 0 1p", "time > 1p", 100_000).unwrap();
        assert_eq!(ended, pufade::ngspice::RunEnd::Stopped);
    }
}

#[test]
fn a_run_past_its_budget_fails_within_a_second() {
    let mut sim = Simulator::open(&run_folder("session-stop-after")).unwrap();
    sim.load(&rc_deck("* rc stop after")).unwrap();
    let started = std::time::Instant::now();
    let error = sim.run_until("tran 1p 10n 0 1p", "out > 2", 500).unwrap_err().to_string();
    let seconds = started.elapsed().as_secs_f64();
    assert!(error.contains("budget of 500"), "{error}");
    assert!(seconds < 1.0, "the run took {seconds} s to fail");
    assert!(sim.points() <= 501, "{} points", sim.points());

    // the same instance still runs
    sim.run_until("tran 1p 1n 0 10p", "out > 0.5", 100_000).unwrap();
}

#[test]
fn a_worker_keeps_its_deck_until_the_key_changes() {
    let mut sim = Simulator::open(&run_folder("session-keep-deck")).unwrap();
    sim.load_once("rc", &rc_deck("* rc kept")).unwrap();
    sim.load_once("rc", &rc_deck("* rc kept")).unwrap();
    assert_eq!(sim.loads(), 1);
    sim.load_once("other", &rc_deck("* rc other")).unwrap();
    assert_eq!(sim.loads(), 2);

    // a failed command voids the deck, so the same key loads again
    assert!(sim.command("alter r9 1k").is_err());
    sim.load_once("other", &rc_deck("* rc other")).unwrap();
    assert_eq!(sim.loads(), 3);
    sim.forget_deck();
    sim.load_once("other", &rc_deck("* rc other")).unwrap();
    assert_eq!(sim.loads(), 4);
}

#[test]
fn a_load_removes_the_circuit_before_it() {
    let mut sim = Simulator::open(&run_folder("session-one-circuit")).unwrap();
    for title in ["* rc first", "* rc second", "* rc third"] {
        sim.load(&rc_deck(title)).unwrap();
    }
    sim.take_output();
    sim.command("setcirc").unwrap();
    let listed: Vec<String> = sim.take_output().into_iter().filter(|line| line.contains("* rc")).collect();
    assert_eq!(listed.len(), 1, "{listed:?}");
    assert!(listed[0].contains("third"), "{listed:?}");
}
