//! NBTI model card and threshold shift

use std::fs;
use std::path::Path;

use anyhow::{Context, Result, bail, ensure};
use serde::Deserialize;

pub const BOLTZMANN_EV_PER_K: f64 = 8.617333262e-5;

const A_KEY: &str = "a_mv";
const EQ6_KEYS: [&str; 3] = ["k_pct", "l_per_v", "m_pct"];

/// models/nbti_sky130.toml, units in the field names
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Card {
    pub n_numerator: u32,
    pub n_denominator: u32,
    pub t0_s: f64,
    pub ea_ev: f64,
    pub tref_k: f64,
    pub ref_vdd_v: f64,
    pub ref_vfwd_v: f64,
    pub stress_vgs_fraction: f64,
    pub a_mv: f64,
    pub k_pct: f64,
    pub l_per_v: f64,
    pub m_pct: f64,
    /// exponent of the overdrive term (1/V)
    pub k2_per_v: f64,
}

/// Lifetime stress of one PMOS
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stress {
    pub temp_k: f64,
    pub vfwd_v: f64,
    pub alpha: f64,
    pub duty: f64,
    pub t_s: f64,
}

impl Card {
    pub fn load(path: impl AsRef<Path>) -> Result<Card> {
        let path = path.as_ref();
        let text = fs::read_to_string(path)
            .with_context(|| format!("cannot read model card {}", path.display()))?;
        Card::parse(&text).with_context(|| format!("bad model card {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Card> {
        let card: Card = toml::from_str(text)?;
        card.check()?;
        Ok(card)
    }

    /// Ranges the formula needs
    pub fn check(&self) -> Result<()> {
        ensure!(self.n_numerator > 0, "n_numerator must be positive");
        ensure!(self.n_denominator > 0, "n_denominator must be positive");

        let positive = [
            ("t0_s", self.t0_s),
            ("tref_k", self.tref_k),
            ("ref_vdd_v", self.ref_vdd_v),
        ];
        for (key, value) in positive {
            ensure!(
                value.is_finite() && value > 0.0,
                "{key} must be positive and finite, got {value}"
            );
        }

        let non_negative = [("ea_ev", self.ea_ev), ("a_mv", self.a_mv), ("k2_per_v", self.k2_per_v)];
        for (key, value) in non_negative {
            ensure!(
                value.is_finite() && value >= 0.0,
                "{key} must be finite and not negative, got {value}"
            );
        }

        let finite = [
            ("ref_vfwd_v", self.ref_vfwd_v),
            ("k_pct", self.k_pct),
            ("l_per_v", self.l_per_v),
            ("m_pct", self.m_pct),
        ];
        for (key, value) in finite {
            ensure!(value.is_finite(), "{key} must be finite, got {value}");
        }

        ensure!(
            self.stress_vgs_fraction.is_finite()
                && self.stress_vgs_fraction > 0.0
                && self.stress_vgs_fraction <= 1.0,
            "stress_vgs_fraction must lie in (0, 1], got {}",
            self.stress_vgs_fraction
        );
        ensure!(
            self.k_pct + self.m_pct > 0.0,
            "k_pct + m_pct must be positive, got {}",
            self.k_pct + self.m_pct
        );
        Ok(())
    }

    /// Time exponent n
    pub fn n(&self) -> f64 {
        f64::from(self.n_numerator) / f64::from(self.n_denominator)
    }

    /// Arrhenius factor against Tref
    pub fn temperature_factor(&self, temp_k: f64) -> Result<f64> {
        ensure!(
            temp_k.is_finite() && temp_k > 0.0,
            "temperature must be positive in kelvin, got {temp_k}"
        );
        let exponent = -self.ea_ev / BOLTZMANN_EV_PER_K * (1.0 / temp_k - 1.0 / self.tref_k);
        Ok(exponent.exp())
    }

    /// B(Vfwd), 1 at zero body bias
    pub fn body_factor(&self, vfwd_v: f64) -> Result<f64> {
        ensure!(
            vfwd_v.is_finite(),
            "forward body bias must be finite, got {vfwd_v}"
        );
        Ok((self.k_pct * (self.l_per_v * vfwd_v).exp() + self.m_pct) / (self.k_pct + self.m_pct))
    }

    /// F of the card: the device's own overdrive against the nominal device's,
    /// both |Vgs| - |Vth| in volts under the same stress
    pub fn overdrive_factor(&self, overdrive_v: f64, nominal_overdrive_v: f64) -> Result<f64> {
        for (what, value) in [("overdrive", overdrive_v), ("nominal overdrive", nominal_overdrive_v)] {
            ensure!(value.is_finite() && value > 0.0, "{what} must be positive, got {value} V; the device is not on under stress");
        }
        let term = |overdrive: f64| overdrive * (self.k2_per_v * overdrive).exp();
        Ok((term(overdrive_v) / term(nominal_overdrive_v)).powf(self.n()))
    }

    /// Shift magnitude in volts
    pub fn dvth_v(&self, stress: &Stress) -> Result<f64> {
        self.check()?;
        let Stress {
            temp_k,
            vfwd_v,
            alpha,
            duty,
            t_s,
        } = *stress;
        ensure!(
            t_s.is_finite() && t_s >= 0.0,
            "stress time must be finite and not negative, got {t_s}"
        );
        ensure!(
            (0.0..=1.0).contains(&alpha),
            "alpha must lie in 0..1, got {alpha}"
        );
        ensure!(
            (0.0..=1.0).contains(&duty),
            "duty must lie in 0..1, got {duty}"
        );

        let temperature = self.temperature_factor(temp_k)?;
        let body = self.body_factor(vfwd_v)?;
        let time = (alpha * duty * t_s / self.t0_s).powf(self.n());
        let shift_mv = self.a_mv * temperature * body * time;
        ensure!(
            shift_mv.is_finite(),
            "threshold shift overflows for {stress:?}"
        );
        Ok(shift_mv / 1000.0)
    }

    /// A line and the comment above it, every other byte kept
    pub fn write_a(path: impl AsRef<Path>, a_mv: f64, comment: &str) -> Result<()> {
        let path = path.as_ref();
        ensure!(
            a_mv.is_finite() && a_mv >= 0.0,
            "A must be finite and not negative, got {a_mv}"
        );
        ensure!(
            !comment.contains(['\n', '\r']),
            "the comment above A must be one line, got {comment:?}"
        );

        rewrite(path, "A", |text| replace_a_line(text, a_mv, comment), |card| {
            ensure!(card.a_mv == a_mv, "A reads back as {} instead of {a_mv}", card.a_mv);
            Ok(())
        })
    }

    /// k, l and m and the comment block above them, every other byte kept
    ///
    /// The three lines must stand together in that order.
    pub fn write_eq6(
        path: impl AsRef<Path>,
        k_pct: f64,
        l_per_v: f64,
        m_pct: f64,
        comment: &str,
    ) -> Result<()> {
        let path = path.as_ref();
        let values = [k_pct, l_per_v, m_pct];
        for (key, value) in EQ6_KEYS.iter().zip(values) {
            ensure!(value.is_finite(), "{key} must be finite, got {value}");
        }
        ensure!(
            !comment.contains('\r'),
            "the comment above Eq. 6 holds a carriage return"
        );

        rewrite(path, "Eq. 6", |text| replace_eq6_lines(text, values, comment), |card| {
            ensure!(
                [card.k_pct, card.l_per_v, card.m_pct] == values,
                "Eq. 6 reads back as k = {}, l = {}, m = {} instead of {values:?}",
                card.k_pct,
                card.l_per_v,
                card.m_pct
            );
            Ok(())
        })
    }
}

/// The card is written only when the edited text parses and reads back as
/// intended.
fn rewrite(
    path: &Path,
    what: &str,
    edit: impl FnOnce(&str) -> Result<String>,
    reads_back: impl FnOnce(&Card) -> Result<()>,
) -> Result<()> {
    let text = fs::read_to_string(path)
        .with_context(|| format!("cannot read model card {}", path.display()))?;
    let updated = edit(&text).with_context(|| format!("cannot update {what} in {}", path.display()))?;
    let card = Card::parse(&updated)
        .with_context(|| format!("updated card for {} does not parse", path.display()))?;
    reads_back(&card)?;
    crate::report::write_atomic(path, &updated)
}

fn is_key_line(line: &str, key: &str) -> bool {
    line.trim_start()
        .strip_prefix(key)
        .is_some_and(|rest| rest.trim_start().starts_with('='))
}

fn is_a_line(line: &str) -> bool {
    is_key_line(line, A_KEY)
}

fn replace_eq6_lines(text: &str, values: [f64; 3], comment: &str) -> Result<String> {
    let lines: Vec<&str> = text.split_inclusive('\n').collect();
    let mut indices = [0; 3];
    for (slot, key) in indices.iter_mut().zip(EQ6_KEYS) {
        let hits: Vec<usize> = (0..lines.len())
            .filter(|&i| is_key_line(lines[i], key))
            .collect();
        *slot = match hits.as_slice() {
            [index] => *index,
            [] => bail!("no {key} line found"),
            _ => bail!("{key} is set on {} lines", hits.len()),
        };
    }
    let first = indices[0];
    ensure!(
        indices == [first, first + 1, first + 2],
        "{} must stand on three lines in a row, found them on lines {:?}",
        EQ6_KEYS.join(", "),
        indices.map(|index| index + 1)
    );

    let mut start = first;
    while start > 0 && lines[start - 1].trim_start().starts_with('#') {
        start -= 1;
    }

    let (k_body, k_ending) = split_ending(lines[first]);
    let indent = &k_body[..k_body.len() - k_body.trim_start().len()];
    let comment_ending = if k_ending.is_empty() { "\n" } else { k_ending };

    let mut out: String = lines[..start].concat();
    for line in comment.lines() {
        if line.is_empty() {
            out += &format!("{indent}#{comment_ending}");
        } else {
            out += &format!("{indent}# {line}{comment_ending}");
        }
    }
    for ((key, value), index) in EQ6_KEYS.iter().zip(values).zip(indices) {
        let ending = split_ending(lines[index]).1;
        out += &format!("{indent}{key} = {value:?}{ending}");
    }
    out += &lines[first + 3..].concat();
    Ok(out)
}

fn split_ending(line: &str) -> (&str, &str) {
    let body = line.trim_end_matches(['\n', '\r']);
    (body, &line[body.len()..])
}

fn replace_a_line(text: &str, a_mv: f64, comment: &str) -> Result<String> {
    let lines: Vec<&str> = text.split_inclusive('\n').collect();
    let hits: Vec<usize> = (0..lines.len()).filter(|&i| is_a_line(lines[i])).collect();
    let index = match hits.as_slice() {
        [index] => *index,
        [] => bail!("no {A_KEY} line found"),
        _ => bail!("{A_KEY} is set on {} lines", hits.len()),
    };

    let (a_body, a_ending) = split_ending(lines[index]);
    let indent = &a_body[..a_body.len() - a_body.trim_start().len()];

    // f64's Debug form always round-trips and keeps a decimal point (29.0, not 29)
    let a_line = format!("{indent}{A_KEY} = {a_mv:?}{a_ending}");

    let comment_above = index > 0 && lines[index - 1].trim_start().starts_with('#');
    let comment_ending = if comment_above {
        split_ending(lines[index - 1]).1
    } else if a_ending.is_empty() {
        "\n"
    } else {
        a_ending
    };
    let comment_line = format!("{indent}# {comment}{comment_ending}");

    let first_replaced = if comment_above { index - 1 } else { index };
    let mut out = String::with_capacity(text.len() + comment_line.len());
    for line in &lines[..first_replaced] {
        out.push_str(line);
    }
    out.push_str(&comment_line);
    out.push_str(&a_line);
    for line in &lines[index + 1..] {
        out.push_str(line);
    }
    Ok(out)
}


#[cfg(test)]
mod tests {
    use super::*;

    const CARD: &str = include_str!("../../models/nbti_sky130.toml");

    // A and Eq. 6 are pinned, because calibration and the refit rewrite them in
    // the committed card.
    fn card() -> Card {
        Card {
            a_mv: 29.0,
            k_pct: 0.00976,
            l_per_v: 14.8,
            m_pct: 0.778,
            ..Card::parse(CARD).unwrap()
        }
    }

    fn dc(temp_k: f64, alpha: f64, t_s: f64) -> Stress {
        Stress {
            temp_k,
            vfwd_v: 0.0,
            alpha,
            duty: 1.0,
            t_s,
        }
    }

    fn scratch(name: &str) -> std::path::PathBuf {
        let dir = std::env::temp_dir().join(format!("pufade-nbti-{}-{name}", std::process::id()));
        fs::create_dir_all(&dir).unwrap();
        dir.join("nbti_sky130.toml")
    }

    #[test]
    fn committed_card_states_the_model() {
        let card = Card::parse(CARD).unwrap();
        assert_eq!(card.n(), 1.0 / 6.0);
        assert_eq!(card.ea_ev, 0.12);
        assert_eq!(card.tref_k, 398.15);
        assert_eq!(card.t0_s, 1000.0);
        assert_eq!(card.stress_vgs_fraction, 0.9);
        assert_eq!((card.ref_vdd_v, card.ref_vfwd_v), (1.8, 0.0));
        assert!(card.body_factor(0.0).unwrap() == 1.0);
    }

    // At K2 = 1.5 /V, a device 20 mV below the nominal threshold of a 1.1 V
    // overdrive has F = ((1.12 e^(1.5 x 1.12)) / (1.1 e^(1.5 x 1.1)))^(1/6)
    // = (1.12 / 1.1)^(1/6) e^(0.03 / 6) = 1.0030 x 1.0050 = 1.00803.
    #[test]
    fn overdrive_factor_at_one_point() {
        let card = Card { k2_per_v: 1.5, ..card() };
        assert_eq!(card.overdrive_factor(1.1, 1.1).unwrap(), 1.0);
        let factor = card.overdrive_factor(1.12, 1.1).unwrap();
        let hand = (1.12f64 / 1.1).powf(1.0 / 6.0) * (0.03f64 / 6.0).exp();
        assert!((factor - hand).abs() < 1e-12 && (factor - 1.00803).abs() < 1e-5, "{factor}");
        assert!(card.overdrive_factor(1.08, 1.1).unwrap() < 1.0);
        assert!(card.overdrive_factor(-0.1, 1.1).is_err());
        assert!(card.overdrive_factor(1.1, 0.0).is_err());
    }

    #[test]
    fn a_missing_or_negative_k2_fails_naming_it() {
        let without: String = CARD.lines().filter(|line| !line.starts_with("k2_per_v")).map(|line| format!("{line}\n")).collect();
        assert!(format!("{:#}", Card::parse(&without).unwrap_err()).contains("k2_per_v"));
        let negative = CARD.replace("k2_per_v = 0.0", "k2_per_v = -0.5");
        assert!(format!("{:#}", Card::parse(&negative).unwrap_err()).contains("k2_per_v"));
    }

    #[test]
    fn shift_at_t0_under_dc_stress_is_a() {
        let card = card();
        let shift = card.dvth_v(&dc(card.tref_k, 1.0, 1000.0)).unwrap();
        assert_eq!(shift, 0.029);
        assert_eq!(card.body_factor(0.0).unwrap(), 1.0);
    }

    #[test]
    fn arrhenius_factor_at_150c() {
        let card = card();
        let expected = (0.12 / BOLTZMANN_EV_PER_K * (1.0 / 398.15 - 1.0 / 423.15)).exp();
        let factor = card.temperature_factor(423.15).unwrap();
        assert!((factor / expected - 1.0).abs() < 1e-12);
        assert!((factor / 1.229 - 1.0).abs() < 1e-3, "factor {factor}");

        let hot = card.dvth_v(&dc(423.15, 1.0, 1000.0)).unwrap();
        let reference = card.dvth_v(&dc(398.15, 1.0, 1000.0)).unwrap();
        assert!((hot / reference / expected - 1.0).abs() < 1e-12);
    }

    #[test]
    fn ac_stress_scales_by_alpha_to_the_n() {
        let card = card();
        let ac = card.dvth_v(&dc(398.15, 0.5, 3.15e8)).unwrap();
        let dc_shift = card.dvth_v(&dc(398.15, 1.0, 3.15e8)).unwrap();
        assert!((ac / dc_shift - 0.5_f64.powf(1.0 / 6.0)).abs() < 1e-12);
        assert!((ac / dc_shift - 0.8909).abs() < 1e-4);
    }

    #[test]
    fn hot_ac_against_reference_dc() {
        let card = card();
        let hot_ac = card.dvth_v(&dc(423.15, 0.5, 1000.0)).unwrap();
        let reference_dc = card.dvth_v(&dc(398.15, 1.0, 1000.0)).unwrap();
        let expected = (0.12 / BOLTZMANN_EV_PER_K * (1.0 / 398.15 - 1.0 / 423.15)).exp()
            * 0.5_f64.powf(1.0 / 6.0);
        assert!((hot_ac / reference_dc / expected - 1.0).abs() < 1e-12);
        assert!((hot_ac / reference_dc - 1.229 * 0.8909).abs() < 2e-3);
    }

    #[test]
    fn forward_bias_follows_table_iii() {
        let card = card();
        let expected = (0.00976 * (14.8_f64 * 0.3).exp() + 0.778) / (0.00976 + 0.778);
        assert!((card.body_factor(0.3).unwrap() / expected - 1.0).abs() < 1e-12);
        assert!(card.body_factor(0.3).unwrap() > 1.0);
    }

    #[test]
    fn committed_body_factor_rises_with_forward_bias() {
        let card = Card::parse(CARD).unwrap();
        let zero = card.body_factor(0.0).unwrap();
        assert_eq!(zero, 1.0);
        assert!(card.body_factor(0.3).unwrap() > 1.0);
        assert!(card.body_factor(-0.3).unwrap() < zero);
    }

    #[test]
    fn committed_body_factor_at_0v3() {
        // k = 0.00976505 %, l = 14.7922 /V, m = 0.767696 % from the card:
        // k exp(0.3 l) = 0.00976505 * exp(4.43766) = 0.00976505 * 84.5768002 = 0.825896683
        // B = (0.825896683 + 0.767696) / (0.00976505 + 0.767696) = 1.593592683 / 0.77746105
        let expected = 2.0497395760842534;
        let card = Card::parse(CARD).unwrap();
        let factor = card.body_factor(0.3).unwrap();
        assert!(
            (factor / expected - 1.0).abs() < 1e-12,
            "B(+0.3 V) = {factor}"
        );
    }

    #[test]
    fn bad_stress_is_refused() {
        let card = card();
        let good = dc(398.15, 1.0, 1000.0);
        let bad = [
            Stress { t_s: -1.0, ..good },
            Stress {
                t_s: f64::NAN,
                ..good
            },
            Stress { alpha: 1.5, ..good },
            Stress {
                alpha: f64::NAN,
                ..good
            },
            Stress { duty: -0.1, ..good },
            Stress {
                temp_k: 0.0,
                ..good
            },
            Stress {
                temp_k: f64::INFINITY,
                ..good
            },
            Stress {
                vfwd_v: f64::NAN,
                ..good
            },
        ];
        for stress in bad {
            assert!(card.dvth_v(&stress).is_err(), "{stress:?} was accepted");
        }
        assert_eq!(card.dvth_v(&Stress { t_s: 0.0, ..good }).unwrap(), 0.0);
    }

    #[test]
    fn missing_field_is_named() {
        let text: String = CARD
            .split_inclusive('\n')
            .filter(|line| !line.starts_with("ea_ev"))
            .collect();
        let err = Card::parse(&text).unwrap_err();
        assert!(format!("{err:#}").contains("ea_ev"), "{err:#}");
    }

    #[test]
    fn unknown_field_and_garbled_toml_fail() {
        assert!(Card::parse(&format!("{CARD}\nextra = 1\n")).is_err());
        assert!(Card::parse("n_numerator = = 1\n").is_err());

        let path = scratch("garbled");
        fs::write(&path, "a_mv = [29.0\n").unwrap();
        let err = Card::load(&path).unwrap_err();
        assert!(format!("{err:#}").contains(&path.display().to_string()));
        fs::remove_dir_all(path.parent().unwrap()).unwrap();
    }

    #[test]
    fn write_a_touches_only_a_and_its_comment() {
        let path = scratch("write-a");
        fs::write(&path, CARD).unwrap();
        Card::write_a(&path, 31.25, "Calibrated to R_D = 0.711% at 1,000 s").unwrap();

        let after = fs::read_to_string(&path).unwrap();
        let before_lines: Vec<&str> = CARD.lines().collect();
        let after_lines: Vec<&str> = after.lines().collect();
        assert_eq!(before_lines.len(), after_lines.len());
        let changed: Vec<usize> = (0..before_lines.len())
            .filter(|&i| before_lines[i] != after_lines[i])
            .collect();
        assert_eq!(changed.len(), 2);
        assert_eq!(
            after_lines[changed[0]],
            "# Calibrated to R_D = 0.711% at 1,000 s"
        );
        assert_eq!(after_lines[changed[1]], "a_mv = 31.25");
        assert_eq!(changed[1], changed[0] + 1);
        assert!(after.ends_with('\n'));

        let card = Card::load(&path).unwrap();
        assert_eq!(
            card,
            Card {
                a_mv: 31.25,
                ..Card::parse(CARD).unwrap()
            }
        );

        assert!(Card::write_a(&path, f64::NAN, "bad").is_err());
        assert!(Card::write_a(&path, 30.0, "two\nlines").is_err());
        assert_eq!(fs::read_to_string(&path).unwrap(), after);
        fs::remove_dir_all(path.parent().unwrap()).unwrap();
    }

    // Eq. 6 block before the refit
    const TABLE_III_BLOCK: &str = "\
# Body-bias acceleration of Eq. 6, R_D = k exp(l Vbs) + m, with k (%), l (1/V) and
# m (%) from Table III of the paper until our refit of Table II lands. Until then
# only B(Vfwd) = 1 at zero body bias is used.
k_pct = 0.00976
l_per_v = 14.8
m_pct = 0.778
";

    // card around its Eq. 6 block (blank line above k_pct to m_pct)
    fn around_eq6() -> (&'static str, &'static str) {
        let k_at = CARD.find("\nk_pct").unwrap();
        let start = CARD[..k_at].rfind("\n\n").unwrap() + 2;
        let m_at = CARD.find("\nm_pct").unwrap() + 1;
        let end = m_at + CARD[m_at..].find('\n').unwrap() + 1;
        (&CARD[..start], &CARD[end..])
    }

    #[test]
    fn write_eq6_replaces_only_the_eq6_block() {
        let (head, tail) = around_eq6();
        let path = scratch("write-eq6");
        fs::write(&path, format!("{head}{TABLE_III_BLOCK}{tail}")).unwrap();

        Card::write_eq6(
            &path,
            0.0098,
            14.75,
            0.77,
            "Refitted to Table II\nsecond line",
        )
        .unwrap();
        let after = fs::read_to_string(&path).unwrap();
        let block = "# Refitted to Table II\n# second line\nk_pct = 0.0098\nl_per_v = 14.75\nm_pct = 0.77\n";
        assert_eq!(after, format!("{head}{block}{tail}"));
        assert!(!after.contains("until our refit"));

        let card = Card::load(&path).unwrap();
        assert_eq!(
            (card.k_pct, card.l_per_v, card.m_pct),
            (0.0098, 14.75, 0.77)
        );
        assert_eq!(card.a_mv, Card::parse(CARD).unwrap().a_mv);

        // second write replaces the comment
        Card::write_eq6(
            &path,
            0.0098,
            14.75,
            0.77,
            "Refitted to Table II\nsecond line",
        )
        .unwrap();
        assert_eq!(fs::read_to_string(&path).unwrap(), after);

        assert!(Card::write_eq6(&path, f64::NAN, 14.75, 0.77, "bad").is_err());
        assert!(Card::write_eq6(&path, 0.01, 14.75, -0.01, "k + m is zero").is_err());
        assert_eq!(fs::read_to_string(&path).unwrap(), after);
        fs::remove_dir_all(path.parent().unwrap()).unwrap();
    }

    #[test]
    fn write_eq6_needs_the_three_lines_together() {
        let (head, tail) = around_eq6();
        let path = scratch("eq6-apart");
        let apart = TABLE_III_BLOCK.replace("l_per_v = 14.8\n", "") + "\nl_per_v = 14.8\n";
        fs::write(&path, format!("{head}{apart}{tail}")).unwrap();
        let error = format!(
            "{:#}",
            Card::write_eq6(&path, 0.01, 15.0, 0.8, "Refitted").unwrap_err()
        );
        assert!(error.contains("three lines in a row"), "{error}");
        fs::remove_dir_all(path.parent().unwrap()).unwrap();
    }

    #[test]
    fn write_a_inserts_a_comment_when_none_is_above() {
        let path = scratch("insert");
        let mut lines: Vec<String> = CARD.lines().map(String::from).collect();
        let index = lines
            .iter()
            .position(|line| line.starts_with("a_mv"))
            .unwrap();
        lines.insert(index, String::new());
        fs::write(&path, lines.join("\n") + "\n").unwrap();

        Card::write_a(&path, 28.0, "Calibrated").unwrap();
        lines[index + 1] = "a_mv = 28.0".into();
        lines.insert(index + 1, "# Calibrated".into());
        assert_eq!(fs::read_to_string(&path).unwrap(), lines.join("\n") + "\n");
        fs::remove_dir_all(path.parent().unwrap()).unwrap();
    }
}
