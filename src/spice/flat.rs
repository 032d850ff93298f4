//! MOSFETs of a deck, named as ngspice names them after flattening

use anyhow::{Context, Result, anyhow, bail, ensure};

use super::aged::has_nbti_sources;
use super::netlist::{ElementKind, Netlist, Polarity};

/// Top-level cell instance (`Xinv2 in mid 0 0 vdd vdd sky130_fd_sc_hd__inv_1`)
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct TopInstance {
    pub name: String,
    pub cell: String,
    pub nets: Vec<String>,
}

/// Flat path and nets in lower case, as ngspice prints them
#[derive(Debug, Clone, PartialEq)]
pub struct FlatMos {
    /// Flat path (`xinv2.x1`)
    pub path: String,
    /// Top instance as written (`Xinv2`)
    pub instance: String,
    pub cell: String,
    /// Device as written in the cell (`X1`)
    pub device: String,
    pub polarity: Polarity,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    /// As written in the netlist (µm for sky130)
    pub w: f64,
    pub l: f64,
}

// node 0 is global and takes no prefix
fn flat_net(prefix: &str, net: &str) -> String {
    let net = net.to_ascii_lowercase();
    if net == "0" {
        net
    } else {
        format!("{prefix}.{net}")
    }
}

/// A net named gnd is refused, because ngspice turns it into node 0 except where
/// it ends a line.
fn check_net_name(net: &str, place: &str) -> Result<()> {
    ensure!(
        !net.is_empty() && !net.contains(|c: char| c.is_whitespace() || c == '='),
        "net `{net}` of {place} is not a valid net name"
    );
    ensure!(
        !net.eq_ignore_ascii_case("gnd"),
        "net {net} of {place} is ambiguous in ngspice, name ground 0"
    );
    Ok(())
}

pub fn flatten_mos(netlist: &Netlist, top: &[TopInstance]) -> Result<Vec<FlatMos>> {
    let file = netlist.path.display();
    let mut devices = Vec::new();
    for (index, instance) in top.iter().enumerate() {
        let name = &instance.name;
        ensure!(
            name.len() > 1
                && name.starts_with(['x', 'X'])
                && !name.contains(|c: char| c.is_whitespace() || c == '.' || c == '='),
            "top instance name `{name}` must be X followed by a name without dots"
        );
        if let Some(earlier) = top[..index]
            .iter()
            .find(|other| other.name.eq_ignore_ascii_case(name))
        {
            bail!("top instances {} and {name} share a name", earlier.name);
        }
        let cell = netlist
            .subckt(&instance.cell)
            .with_context(|| format!("instance {name} names a missing cell"))?;
        ensure!(
            instance.nets.len() == cell.ports.len(),
            "instance {name} has {} nets but {} has {} ports ({})",
            instance.nets.len(),
            cell.name,
            cell.ports.len(),
            cell.ports.join(" ")
        );
        for net in &instance.nets {
            check_net_name(net, &format!("instance {name}"))?;
        }

        let prefix = name.to_ascii_lowercase();
        let map_net = |net: &str| -> Result<String> {
            check_net_name(net, &format!("cell {}", cell.name))?;
            Ok(match cell.port_index(net) {
                Some(port) => instance.nets[port].to_ascii_lowercase(),
                None => flat_net(&prefix, net),
            })
        };

        for element in &cell.elements {
            let at = |error: anyhow::Error| anyhow!("{file}:{}: {error:#}", element.line);
            match &element.kind {
                ElementKind::Mosfet {
                    drain,
                    gate,
                    source,
                    body,
                    polarity,
                    ..
                } => devices.push(FlatMos {
                    path: format!("{prefix}.{}", element.name.to_ascii_lowercase()),
                    instance: name.clone(),
                    cell: cell.name.clone(),
                    device: element.name.clone(),
                    polarity: *polarity,
                    drain: map_net(drain).map_err(at)?,
                    gate: map_net(gate).map_err(at)?,
                    source: map_net(source).map_err(at)?,
                    body: map_net(body).map_err(at)?,
                    w: element.param_f64("w").map_err(at)?,
                    l: element.param_f64("l").map_err(at)?,
                }),
                ElementKind::Instance { cell: inner, .. } => {
                    return Err(at(anyhow!(
                        "cell {} contains instance {} of {inner}, and only one level of cells is flattened",
                        cell.name,
                        element.name
                    )));
                }
                ElementKind::Capacitor { .. }
                | ElementKind::Resistor { .. }
                | ElementKind::Vsource { .. } => {}
            }
        }
    }
    Ok(devices)
}

/// Refuses cells with Vnbti sources
pub fn ensure_fresh<S: AsRef<str>>(netlist: &Netlist, cells: &[S]) -> Result<()> {
    for cell in cells {
        let subckt = netlist.subckt(cell.as_ref())?;
        ensure!(
            !has_nbti_sources(subckt),
            "{}:{}: cell {} carries Vnbti sources, so the netlist is already aged",
            netlist.path.display(),
            subckt.line,
            subckt.name
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::aged::write_aged;
    use crate::spice::case_path;
    use crate::spice::netlist::{parse_file, parse_str};

    fn both_cells() -> Netlist {
        let mut netlist = parse_file(case_path("sky130_fd_sc_hd__nand2_1.spice")).unwrap();
        let inv = parse_file(case_path("sky130_fd_sc_hd__inv_1.spice")).unwrap();
        netlist.subckts.extend(inv.subckts);
        netlist
    }

    fn instance(name: &str, cell: &str, nets: &str) -> TopInstance {
        TopInstance {
            name: name.to_string(),
            cell: cell.to_string(),
            nets: nets.split_whitespace().map(String::from).collect(),
        }
    }

    fn top() -> Vec<TopInstance> {
        vec![
            instance(
                "Xnand1",
                "sky130_fd_sc_hd__nand2_1",
                "in EN 0 0 VDD VDD mid",
            ),
            instance("Xinv2", "sky130_fd_sc_hd__inv_1", "mid 0 0 vdd vdd out"),
        ]
    }

    fn terminals(device: &FlatMos) -> [&str; 4] {
        [&device.drain, &device.gate, &device.source, &device.body]
    }

    #[test]
    fn names_nets_as_ngspice() {
        let devices = flatten_mos(&both_cells(), &top()).unwrap();
        let paths: Vec<&str> = devices.iter().map(|d| d.path.as_str()).collect();
        assert_eq!(
            paths,
            [
                "xnand1.x0",
                "xnand1.x1",
                "xnand1.x2",
                "xnand1.x3",
                "xinv2.x0",
                "xinv2.x1"
            ]
        );

        assert_eq!(terminals(&devices[0]), ["vdd", "in", "mid", "vdd"]);
        assert_eq!(devices[0].polarity, Polarity::P);
        assert_eq!((devices[0].w, devices[0].l), (1.0, 0.15));
        assert_eq!(
            terminals(&devices[1]),
            ["mid", "in", "xnand1.a_113_47", "0"]
        );
        assert_eq!(terminals(&devices[2]), ["xnand1.a_113_47", "en", "0", "0"]);
        assert_eq!(devices[4].instance, "Xinv2");
        assert_eq!(devices[4].cell, "sky130_fd_sc_hd__inv_1");
        assert_eq!(devices[4].device, "X0");
        assert_eq!(terminals(&devices[5]), ["out", "mid", "vdd", "vdd"]);
        assert_eq!(devices[5].w, 1.0);
    }

    #[test]
    fn follows_an_aged_gate() {
        let fresh = parse_file(case_path("sky130_fd_sc_hd__inv_1.spice")).unwrap();
        let cell = fresh.subckt("sky130_fd_sc_hd__inv_1").unwrap();
        let aged = write_aged(cell, &[("X1".to_string(), 0.03)], "inv_1_aged").unwrap();
        let aged = parse_str(&aged, "aged.spice").unwrap();

        let top = [instance("Xinv2", "inv_1_aged", "mid 0 0 vdd vdd out")];
        let devices = flatten_mos(&aged, &top).unwrap();
        assert_eq!(
            terminals(&devices[1]),
            ["out", "xinv2.a_nbti1", "vdd", "vdd"]
        );

        assert!(ensure_fresh(&fresh, &["sky130_fd_sc_hd__inv_1"]).is_ok());
        let message = ensure_fresh(&aged, &["inv_1_aged"])
            .unwrap_err()
            .to_string();
        assert_eq!(
            message,
            "aged.spice:1: cell inv_1_aged carries Vnbti sources, so the netlist is already aged"
        );
        assert!(ensure_fresh(&aged, &["inv_9"]).is_err());
    }

    #[test]
    fn refuses_bad_decks() {
        let netlist = both_cells();
        let cases = [
            (
                instance("Xa", "sky130_fd_sc_hd__inv_2", "a b c d e f"),
                "missing cell",
            ),
            (
                instance("Xa", "sky130_fd_sc_hd__inv_1", "a 0 0 v v"),
                "has 5 nets but",
            ),
            (
                instance("Xa", "sky130_fd_sc_hd__inv_1", "a 0 0 v v y z"),
                "has 7 nets but",
            ),
            (
                instance("Ua", "sky130_fd_sc_hd__inv_1", "a 0 0 v v y"),
                "must be X",
            ),
            (
                instance("Xa", "sky130_fd_sc_hd__inv_1", "a GND 0 v v y"),
                "name ground 0",
            ),
        ];
        for (bad, expected) in cases {
            let message = format!("{:#}", flatten_mos(&netlist, &[bad]).unwrap_err());
            assert!(message.contains(expected), "{message}");
        }

        let twice = [
            top()[1].clone(),
            instance("XINV2", "sky130_fd_sc_hd__inv_1", "a 0 0 v v y"),
        ];
        assert!(
            flatten_mos(&netlist, &twice)
                .unwrap_err()
                .to_string()
                .contains("share a name")
        );

        let nested = ".subckt buf A Y VPWR VGND\nX1 A mid VGND VGND VPWR VPWR inv\nX2 mid Y VGND VGND VPWR VPWR inv\n.ends\n";
        let nested = parse_str(nested, "buf.spice").unwrap();
        let no_width = ".subckt c A Y P\nX1 Y A P P pfet l=0.15\n.ends\n";
        let no_width = parse_str(no_width, "c.spice").unwrap();
        let message = flatten_mos(&no_width, &[instance("Xc", "c", "a y vdd")])
            .unwrap_err()
            .to_string();
        assert_eq!(message, "c.spice:2: X1 has no parameter w");

        let message = flatten_mos(&nested, &[instance("Xb", "buf", "a y vdd 0")])
            .unwrap_err()
            .to_string();
        assert_eq!(
            message,
            "buf.spice:2: cell buf contains instance X1 of inv, and only one level of cells is flattened"
        );
    }
}
