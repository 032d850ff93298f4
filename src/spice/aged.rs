//! Aged subcircuit copies with a Vnbti source on each PMOS gate, and the record of what they came from

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail, ensure};

use super::netlist::{ElementKind, Polarity, Subckt};
use crate::report::sha256;

/// Any voltage source named Vnbti*
pub fn has_nbti_sources(sub: &Subckt) -> bool {
    sub.elements.iter().any(|element| {
        matches!(element.kind, ElementKind::Vsource { .. })
            && element.name.to_ascii_lowercase().starts_with("vnbti")
    })
}

struct GateEdit {
    line: usize,
    last_line: usize,
    device: String,
    source: String,
}

/// The gate of `X3` on net `A` moves to `A_nbti3`, and `Vnbti3 A_nbti3 A {shift}`
/// is placed after the device. Its gate then sits `shift` volts above `A`, which
/// on a PMOS is a threshold shift of minus `shift`.
pub fn write_aged(sub: &Subckt, shifts: &[(String, f64)], new_name: &str) -> Result<String> {
    ensure!(
        !has_nbti_sources(sub),
        "subcircuit {} at line {} already carries Vnbti sources",
        sub.name,
        sub.line
    );
    ensure!(
        !new_name.is_empty() && !new_name.contains(|c: char| c.is_whitespace() || c == '='),
        "`{new_name}` cannot be a subcircuit name"
    );

    // Edits
    let mut edits: Vec<GateEdit> = Vec::new();
    let mut new_nets: Vec<String> = Vec::new();
    for (device, shift) in shifts {
        ensure!(
            shift.is_finite(),
            "threshold shift of {device} in {} is {shift}",
            sub.name
        );
        let element = sub
            .element(device)
            .ok_or_else(|| anyhow!("subcircuit {} has no device {device}", sub.name))?;
        ensure!(
            !edits.iter().any(|edit| edit.line == element.line),
            "device {device} of {} is listed twice",
            sub.name
        );
        let ElementKind::Mosfet {
            gate,
            polarity: Polarity::P,
            ..
        } = &element.kind
        else {
            bail!(
                "device {} at line {} of {} is not a PMOS",
                element.name,
                element.line,
                sub.name
            );
        };

        let suffix = &element.name[1..];
        ensure!(
            !suffix.is_empty(),
            "device name {} is too short to age",
            element.name
        );
        let node = format!("{gate}_nbti{suffix}");
        let source_name = format!("Vnbti{suffix}");
        ensure!(
            !sub.has_net(&node) && !new_nets.iter().any(|net| net.eq_ignore_ascii_case(&node)),
            "aged gate net {node} of {} already exists in {}",
            element.name,
            sub.name
        );
        ensure!(
            sub.element(&source_name).is_none(),
            "element {source_name} already exists in {}",
            sub.name
        );

        // A continued device is joined onto one line, and a one-line device keeps its layout.
        let written = match sub.element_source(element) {
            [line] => line.as_str(),
            _ => element.text.as_str(),
        };
        let device_line = replace_field(written, 2, gate, &node).ok_or_else(|| {
            anyhow!(
                "line {}: gate of {} not found in `{written}`",
                element.line,
                element.name
            )
        })?;
        edits.push(GateEdit {
            line: element.line,
            last_line: element.last_line,
            device: device_line,
            source: format!("{source_name} {node} {gate} {shift}"),
        });
        new_nets.push(node);
    }

    // Lines
    let mut out = String::new();
    let last = sub.line + sub.source.len() - 1;
    let mut skip_until = 0;
    for (index, raw) in sub.source.iter().enumerate() {
        let line = sub.line + index;
        if line <= skip_until {
            continue;
        }
        if line == sub.line {
            let header = replace_field(raw, 1, &sub.name, new_name)
                .ok_or_else(|| anyhow!("line {line}: subcircuit name not found in `{raw}`"))?;
            out.push_str(&header);
        } else if line == last && raw.split_whitespace().count() == 2 {
            let footer = replace_field(raw, 1, &sub.name, new_name)
                .ok_or_else(|| anyhow!("line {line}: subcircuit name not found in `{raw}`"))?;
            out.push_str(&footer);
        } else if let Some(edit) = edits.iter().find(|edit| edit.line == line) {
            out.push_str(&edit.device);
            out.push('\n');
            out.push_str(&edit.source);
            skip_until = edit.last_line;
        } else {
            out.push_str(raw);
        }
        out.push('\n');
    }
    Ok(out)
}

/// Swaps field `index` only if it reads `expected`
fn replace_field(text: &str, index: usize, expected: &str, new: &str) -> Option<String> {
    let mut spans = Vec::new();
    let mut start = None;
    for (offset, c) in text.char_indices().chain([(text.len(), ' ')]) {
        match (start, c.is_whitespace()) {
            (None, false) => start = Some(offset),
            (Some(begin), true) => {
                spans.push((begin, offset));
                start = None;
            }
            _ => {}
        }
    }
    let &(begin, end) = spans.get(index)?;
    if !text[begin..end].eq_ignore_ascii_case(expected) {
        return None;
    }
    Some(format!("{}{}{}", &text[..begin], new, &text[end..]))
}

// Provenance lines of an aged netlist
const PROFILE: &str = "* mission profile";
const PROFILE_FILE: &str = "* profile file";
const CARD: &str = "* model card";
const EXTRACTION: &str = "* fresh netlist";

/// A file that an aged netlist was made from
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Source {
    pub path: PathBuf,
    pub sha256: String,
}

impl Source {
    pub fn of(path: &Path) -> Result<Source> {
        Ok(Source { path: path.to_path_buf(), sha256: sha256(path)? })
    }

    fn line(&self, label: &str) -> String {
        format!("{label} {} sha256 {}", self.path.display(), self.sha256)
    }

    fn parse(line: &str, label: &str) -> Option<Source> {
        let (path, hash) = line.strip_prefix(label)?.strip_prefix(' ')?.rsplit_once(" sha256 ")?;
        (hash.len() == 64 && hash.chars().all(|c| c.is_ascii_hexdigit()))
            .then(|| Source { path: PathBuf::from(path), sha256: hash.to_string() })
    }
}

/// The mission profile of an aged netlist and the three files it was made
/// from: the profile, the model card and the fresh extraction
#[derive(Debug, Clone, PartialEq)]
pub struct Provenance {
    /// name, path and summary, as in "hot150 (profiles/hot150.toml): 10 years at 150 C, ..."
    pub profile: String,
    pub profile_file: Source,
    pub card: Source,
    pub extraction: Source,
}

impl Provenance {
    /// Opening comment lines
    pub fn comments(&self) -> String {
        let mut text = String::new();
        let _ = writeln!(text, "{PROFILE} {}", self.profile);
        let _ = writeln!(text, "{}", self.profile_file.line(PROFILE_FILE));
        let _ = writeln!(text, "{}", self.card.line(CARD));
        let _ = writeln!(text, "{}", self.extraction.line(EXTRACTION));
        text
    }

    pub fn read(aged: &Path) -> Result<Provenance> {
        let text = std::fs::read_to_string(aged).with_context(|| format!("cannot read {} (run pufade age first)", aged.display()))?;
        let opening: Vec<&str> = text.lines().take_while(|line| line.starts_with('*')).collect();
        let source = |label: &str, what: &str| {
            let line = opening
                .iter()
                .find(|line| line.starts_with(label))
                .with_context(|| format!("{} records no {what}, so it was not written by this pufade age", aged.display()))?;
            Source::parse(line, label).with_context(|| format!("{}: cannot read `{line}`", aged.display()))
        };
        let extraction = source(EXTRACTION, "fresh netlist")?;
        let card = source(CARD, "model card")?;
        let profile_file = source(PROFILE_FILE, "mission profile file")?;
        let profile = opening
            .iter()
            .find_map(|line| line.strip_prefix(PROFILE).filter(|rest| rest.starts_with(' ')))
            .with_context(|| format!("{} names no mission profile", aged.display()))?;
        Ok(Provenance { profile: profile.trim_start().to_string(), profile_file, card, extraction })
    }

    /// The extraction must be the one at `extracted` now, and the card and
    /// the profile must still read as they did when the cell was aged.
    pub fn check(&self, aged: &Path, extracted: &Path) -> Result<()> {
        ensure!(
            self.extraction.sha256 == sha256(extracted)?,
            "{} was aged from another extraction of {} (run pufade age again)",
            aged.display(),
            extracted.display()
        );
        for (source, what) in [(&self.card, "model card"), (&self.profile_file, "mission profile")] {
            let now = sha256(&source.path).with_context(|| format!("{what} {} of {}", source.path.display(), aged.display()))?;
            ensure!(
                now == source.sha256,
                "{} was aged with another {what} {} (sha256 {} then, {now} now); run pufade age again",
                aged.display(),
                source.path.display(),
                source.sha256
            );
        }
        Ok(())
    }
}

/// An aged netlist must come from the extraction that is there now, the
/// model card and the mission profile as they are now
pub fn check_aged_netlist(aged: &Path, extracted: &Path) -> Result<Provenance> {
    let provenance = Provenance::read(aged)?;
    provenance.check(aged, extracted)?;
    Ok(provenance)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::case_path;
    use crate::spice::netlist::{parse_file, parse_str};

    const NAND2: &str = "sky130_fd_sc_hd__nand2_1";

    fn nand2() -> Subckt {
        let netlist = parse_file(case_path("sky130_fd_sc_hd__nand2_1.spice")).unwrap();
        netlist.subckt(NAND2).unwrap().clone()
    }

    fn shift(device: &str, volts: f64) -> Vec<(String, f64)> {
        vec![(device.to_string(), volts)]
    }

    #[test]
    fn ages_one_pmos() {
        let cell = nand2();
        let aged = write_aged(&cell, &shift("X0", 0.0412), "nand2_1_aged").unwrap();
        let lines: Vec<&str> = aged.lines().collect();
        assert_eq!(lines.len(), cell.source.len() + 1);
        assert_eq!(lines[0], ".subckt nand2_1_aged A B VGND VNB VPB VPWR Y");
        assert_eq!(
            lines[1],
            "X0 VPWR A_nbti0 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15"
        );
        assert_eq!(lines[2], "Vnbti0 A_nbti0 A 0.0412");
        assert_eq!(
            lines[3..lines.len() - 1],
            cell.source[2..cell.source.len() - 1]
        );
        assert_eq!(lines[lines.len() - 1], ".ends nand2_1_aged");
        assert!(aged.ends_with('\n'));

        assert!(!has_nbti_sources(&cell));
        let reread = parse_str(&aged, "aged.spice").unwrap();
        let aged_cell = reread.subckt("nand2_1_aged").unwrap();
        assert!(has_nbti_sources(aged_cell));
        assert_eq!(
            aged_cell.element("X0").unwrap().nodes(),
            ["VPWR", "A_nbti0", "Y", "VPB"]
        );
    }

    #[test]
    fn ages_two_pmos_and_keeps_a_bare_ends() {
        let text = "* two\n.subckt c A B Y VPWR\n  X3 Y B VPWR VPWR pfet_01v8 w=1 l=0.15\nX4 Y A\n+ VPWR VPWR pfet_01v8 w=1 l=0.15\nC1 A Y 1f\n.ends\n";
        let netlist = parse_str(text, "deck.spice").unwrap();
        let shifts = vec![("x4".to_string(), -0.002), ("X3".to_string(), 0.05)];
        let aged = write_aged(netlist.subckt("c").unwrap(), &shifts, "c_aged").unwrap();
        assert_eq!(
            aged,
            ".subckt c_aged A B Y VPWR\n  X3 Y B_nbti3 VPWR VPWR pfet_01v8 w=1 l=0.15\nVnbti3 B_nbti3 B 0.05\n\
             X4 Y A_nbti4 VPWR VPWR pfet_01v8 w=1 l=0.15\nVnbti4 A_nbti4 A -0.002\nC1 A Y 1f\n.ends\n"
        );
    }

    #[test]
    fn refuses_bad_requests() {
        let cell = nand2();
        let cases = [
            (
                shift("X1", 0.01),
                "X1 at line 4 of sky130_fd_sc_hd__nand2_1 is not a PMOS",
            ),
            (
                shift("Cw0", 0.01),
                "Cw0 at line 7 of sky130_fd_sc_hd__nand2_1 is not a PMOS",
            ),
            (shift("X9", 0.01), "has no device X9"),
            (shift("X0", f64::NAN), "threshold shift of X0"),
            (shift("X3", f64::INFINITY), "threshold shift of X3"),
            (
                [shift("X0", 0.01), shift("x0", 0.02)].concat(),
                "listed twice",
            ),
        ];
        for (shifts, expected) in cases {
            let message = write_aged(&cell, &shifts, "aged").unwrap_err().to_string();
            assert!(message.contains(expected), "{shifts:?} gave {message}");
        }
        assert!(write_aged(&cell, &[], "bad name").is_err());

        let aged = write_aged(&cell, &shift("X3", 0.01), "aged").unwrap();
        let aged = parse_str(&aged, "aged.spice").unwrap();
        let message = write_aged(aged.subckt("aged").unwrap(), &shift("X0", 0.01), "again")
            .unwrap_err()
            .to_string();
        assert!(
            message.contains("already carries Vnbti sources"),
            "{message}"
        );
    }

    #[test]
    fn refuses_a_taken_net_name() {
        let text =
            ".subckt c A Y VPWR\nX0 Y A VPWR VPWR pfet w=1 l=0.15\nC0 A_NBTI0 Y 1f\n.ends c\n";
        let netlist = parse_str(text, "deck.spice").unwrap();
        let message = write_aged(netlist.subckt("c").unwrap(), &shift("X0", 0.01), "c_aged")
            .unwrap_err()
            .to_string();
        assert_eq!(message, "aged gate net A_nbti0 of X0 already exists in c");
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("pufade-aged-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn provenance_reads_back_and_fails_on_each_changed_file() {
        let folder = scratch("provenance");
        let file = |name: &str, text: &str| {
            let path = folder.join(name);
            std::fs::write(&path, text).unwrap();
            path
        };
        let card = file("card.toml", "n = 1\n");
        let profile = file("hot.toml", "years = 10\n");
        let extracted = file("cell.spice", ".subckt c A\n.ends\n");
        let provenance = Provenance {
            profile: "hot (hot.toml): 10 years at 150 C".into(),
            profile_file: Source::of(&profile).unwrap(),
            card: Source::of(&card).unwrap(),
            extraction: Source::of(&extracted).unwrap(),
        };
        let aged = file("aged.sp", &format!("* c at x\n{}.subckt c A\n.ends\n", provenance.comments()));
        assert_eq!(check_aged_netlist(&aged, &extracted).unwrap(), provenance);

        // each file changed in turn
        for (path, named) in [(&card, "another model card"), (&profile, "another mission profile"), (&extracted, "another extraction")] {
            let before = std::fs::read_to_string(path).unwrap();
            std::fs::write(path, before.clone() + "* changed\n").unwrap();
            let error = format!("{:#}", check_aged_netlist(&aged, &extracted).unwrap_err());
            assert!(error.contains(named) && error.contains(&path.display().to_string()), "{error}");
            std::fs::write(path, before).unwrap();
        }

        // a missing card, a missing line, a garbled hash
        std::fs::rename(&card, folder.join("moved.toml")).unwrap();
        let error = format!("{:#}", check_aged_netlist(&aged, &extracted).unwrap_err());
        assert!(error.contains("model card") && error.contains("card.toml"), "{error}");
        std::fs::rename(folder.join("moved.toml"), &card).unwrap();
        let text = std::fs::read_to_string(&aged).unwrap();
        let no_card: String = text.lines().filter(|line| !line.starts_with(CARD)).map(|line| format!("{line}\n")).collect();
        let error = format!("{:#}", Provenance::read(&file("no_card.sp", &no_card)).unwrap_err());
        assert!(error.contains("records no model card"), "{error}");
        let garbled = text.replace(&provenance.card.sha256, "12ab");
        let error = format!("{:#}", Provenance::read(&file("garbled.sp", &garbled)).unwrap_err());
        assert!(error.contains("cannot read `* model card"), "{error}");
        assert!(Provenance::read(&folder.join("missing.sp")).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn empty_list_only_renames() {
        let cell = nand2();
        let aged = write_aged(&cell, &[], NAND2).unwrap();
        assert_eq!(aged, cell.to_spice());
    }
}
