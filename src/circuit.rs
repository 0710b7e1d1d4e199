//! A flat schematic: kit devices on named nets, written as one SPICE subcircuit.

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail, ensure};

use crate::units::{format_length, parse_length};

#[derive(Clone, Debug, PartialEq)]
pub enum Element {
    Mos { model: String, d: String, g: String, s: String, b: String, w: i32, l: i32, m: usize },
    Cap { model: String, plus: String, minus: String, w: i32, l: i32, m: usize },
    Cell { cell: String, nets: Vec<String> },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub element: Element,
}

#[derive(Clone, Debug, Default)]
pub struct Circuit {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Circuit {
    pub fn mos(&mut self, name: &str, model: &str, nets: [&str; 4], w: i32, l: i32, m: usize) {
        let [d, g, s, b] = nets.map(String::from);
        let element = Element::Mos { model: model.into(), d, g, s, b, w, l, m };
        self.instances.push(Instance { name: name.into(), element });
    }

    pub fn cap(&mut self, name: &str, model: &str, [plus, minus]: [&str; 2], w: i32, l: i32, m: usize) {
        let element = Element::Cap { model: model.into(), plus: plus.into(), minus: minus.into(), w, l, m };
        self.instances.push(Instance { name: name.into(), element });
    }

    pub fn cell(&mut self, name: &str, cell: &str, nets: Vec<String>) {
        self.instances.push(Instance { name: name.into(), element: Element::Cell { cell: cell.into(), nets } });
    }

    pub fn spice(&self, title: &str) -> String {
        format!("* {title}\n{}", self.body())
    }

    /// The subcircuit from its .subckt line to its .ends, without a title.
    pub fn body(&self) -> String {
        let mut text = format!(".subckt {} {}\n", self.name, self.ports.join(" "));
        for instance in &self.instances {
            let line = match &instance.element {
                Element::Mos { model, d, g, s, b, w, l, m } => {
                    format!("{d} {g} {s} {b} {model} w={} l={} ng=1 m={m}", format_length(*w), format_length(*l))
                }
                Element::Cap { model, plus, minus, w, l, m } => {
                    format!("{plus} {minus} {model} w={} l={} m={m}", format_length(*w), format_length(*l))
                }
                Element::Cell { cell, nets } => format!("{} {cell}", nets.join(" ")),
            };
            text.push_str(&format!("{} {line}\n", instance.name));
        }
        text.push_str(&format!(".ends {}\n", self.name));
        text
    }

    /// Reads back one subcircuit as `spice` writes it: MOS devices, cap_cmim capacitors and cell instances.
    pub fn parse(text: &str) -> Result<Circuit> {
        let mut circuit: Option<Circuit> = None;
        let mut ended = false;
        for (number, line) in text.lines().enumerate() {
            let line = line.trim();
            let at = || format!("line {}: {line}", number + 1);
            if line.is_empty() || line.starts_with('*') {
                continue;
            }
            let words: Vec<&str> = line.split_whitespace().collect();
            if ended {
                bail!("{}: text after .ends", at());
            }
            match words[0].to_lowercase().as_str() {
                ".subckt" => {
                    if circuit.is_some() || words.len() < 2 {
                        bail!("{}: a second or nameless .subckt", at());
                    }
                    let ports = words[2..].iter().map(|w| w.to_string()).collect();
                    circuit = Some(Circuit { name: words[1].to_string(), ports, instances: Vec::new() });
                }
                ".ends" => {
                    if circuit.is_none() {
                        bail!("{}: .ends before .subckt", at());
                    }
                    ended = true;
                }
                _ => {
                    let Some(open) = circuit.as_mut() else { bail!("{}: a device outside the subcircuit", at()) };
                    let instance = parse_instance(&words).with_context(at)?;
                    open.instances.push(instance);
                }
            }
        }
        match circuit {
            Some(circuit) if ended => Ok(circuit),
            Some(circuit) => bail!("subcircuit {} has no .ends", circuit.name),
            None => bail!("no .subckt"),
        }
    }
}

// LIBRARIES

/// Every subcircuit of a netlist, by name.
pub fn subcircuits(text: &str) -> Result<BTreeMap<String, Circuit>> {
    let mut found = BTreeMap::new();
    let mut current = String::new();
    for line in text.lines() {
        let word = line.split_whitespace().next().unwrap_or("").to_lowercase();
        if word == ".subckt" {
            ensure!(current.trim().is_empty(), "a .subckt inside another: {line}");
            current = format!("{line}\n");
        } else if word == ".ends" {
            current.push_str(line);
            current.push('\n');
            let circuit = Circuit::parse(&current)?;
            if found.contains_key(&circuit.name) {
                bail!("subcircuit {} is defined twice", circuit.name);
            }
            found.insert(circuit.name.clone(), circuit);
            current.clear();
        } else if !current.is_empty() {
            current.push_str(line);
            current.push('\n');
        } else if !(word.is_empty() || word.starts_with('*')) {
            bail!("a line outside every subcircuit: {line}");
        }
    }
    ensure!(current.is_empty(), "the last subcircuit has no .ends");
    Ok(found)
}

/// One subcircuit of a netlist with every cell instance replaced by its devices. A device inside an instance is
/// named by its path (XSINK_N.XM10), and a net inside it that is no port by the path of the net.
pub fn flatten(text: &str, top: &str) -> Result<Circuit> {
    let all = subcircuits(text)?;
    let circuit = all.get(top).with_context(|| format!("the netlist has no subcircuit {top}"))?;
    let mut flat = Circuit { name: circuit.name.clone(), ports: circuit.ports.clone(), instances: Vec::new() };
    inline(&all, circuit, "", &BTreeMap::new(), &mut flat, 0)?;
    Ok(flat)
}

fn inline(
    all: &BTreeMap<String, Circuit>,
    circuit: &Circuit,
    prefix: &str,
    outer: &BTreeMap<String, String>,
    flat: &mut Circuit,
    depth: usize,
) -> Result<()> {
    ensure!(depth < 16, "subcircuit {} instances itself", circuit.name);
    let net = |name: &String| -> String {
        match outer.get(name) {
            Some(mapped) => mapped.clone(),
            None if prefix.is_empty() => name.clone(),
            None => format!("{prefix}{name}"),
        }
    };
    for instance in &circuit.instances {
        let name = format!("{prefix}{}", instance.name);
        let element = match &instance.element {
            Element::Mos { model, d, g, s, b, w, l, m } => {
                Element::Mos { model: model.clone(), d: net(d), g: net(g), s: net(s), b: net(b), w: *w, l: *l, m: *m }
            }
            Element::Cap { model, plus, minus, w, l, m } => {
                Element::Cap { model: model.clone(), plus: net(plus), minus: net(minus), w: *w, l: *l, m: *m }
            }
            Element::Cell { cell, nets } => {
                let inner = all.get(cell).with_context(|| format!("{name} is an instance of {cell}, which is not defined"))?;
                ensure!(
                    inner.ports.len() == nets.len(),
                    "{name} gives {} nets to the {} ports of {cell}",
                    nets.len(),
                    inner.ports.len()
                );
                let map = inner.ports.iter().cloned().zip(nets.iter().map(&net)).collect();
                inline(all, inner, &format!("{name}."), &map, flat, depth + 1)?;
                continue;
            }
        };
        flat.instances.push(Instance { name, element });
    }
    Ok(())
}

fn parse_instance(words: &[&str]) -> Result<Instance> {
    if !words[0].to_uppercase().starts_with('X') || words.len() < 2 {
        bail!("not a subcircuit instance");
    }
    let split = words.iter().position(|w| w.contains('=')).unwrap_or(words.len());
    let (head, parameters) = words.split_at(split);
    let (model, nets) = head[1..].split_last().context("no model")?;
    let value = |key: &str| -> Result<Option<&str>> {
        let found: Vec<&str> = parameters.iter().filter_map(|p| p.strip_prefix(&format!("{key}="))).collect();
        if found.len() > 1 {
            bail!("{key} is given twice");
        }
        Ok(found.first().copied())
    };
    let length = |key: &str, text: Option<&str>| -> Result<i32> {
        parse_length(text.with_context(|| format!("no {key}"))?).with_context(|| format!("{key} is not a length"))
    };
    let count = |text: Option<&str>| -> Result<usize> {
        let text = text.unwrap_or("1");
        text.parse().ok().filter(|m| *m >= 1).with_context(|| format!("m={text} is not a count"))
    };
    let element = if model.starts_with("sg13_") {
        let [d, g, s, b] = nets else { bail!("a MOS device needs four nets, not {}", nets.len()) };
        let (w, l, m) = (length("w", value("w")?)?, length("l", value("l")?)?, count(value("m")?)?);
        if value("ng")?.is_some_and(|ng| ng != "1") {
            bail!("only one finger per device is read");
        }
        Element::Mos { model: model.to_string(), d: d.to_string(), g: g.to_string(), s: s.to_string(), b: b.to_string(), w, l, m }
    } else if model.starts_with("cap_") {
        let [plus, minus] = nets else { bail!("a capacitor needs two nets, not {}", nets.len()) };
        let (w, l, m) = (length("w", value("w")?)?, length("l", value("l")?)?, count(value("m")?)?);
        Element::Cap { model: model.to_string(), plus: plus.to_string(), minus: minus.to_string(), w, l, m }
    } else {
        if !parameters.is_empty() {
            bail!("a cell instance takes no parameters");
        }
        Element::Cell { cell: model.to_string(), nets: nets.iter().map(|n| n.to_string()).collect() }
    };
    Ok(Instance { name: words[0].to_string(), element })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn devices_are_written_in_order() {
        let mut circuit = Circuit { name: "cell".into(), ports: vec!["a".into(), "vss".into()], ..Default::default() };
        circuit.mos("XM1", "sg13_hv_nmos", ["a", "a", "vss", "vss"], 8000, 1000, 4);
        circuit.cap("XC1", "cap_cmim", ["a", "vss"], 5720, 5720, 2);
        let text = circuit.spice("test");
        assert_eq!(
            text,
            "* test\n.subckt cell a vss\nXM1 a a vss vss sg13_hv_nmos w=8u l=1u ng=1 m=4\n\
             XC1 a vss cap_cmim w=5.72u l=5.72u m=2\n.ends cell\n"
        );
    }

    #[test]
    fn what_is_written_reads_back() {
        let mut circuit = Circuit { name: "cell".into(), ports: vec!["a".into(), "vss".into()], ..Default::default() };
        circuit.mos("XM1", "sg13_hv_nmos", ["a", "a", "vss", "vss"], 8000, 1000, 4);
        circuit.cap("XC1", "cap_cmim", ["a", "vss"], 5720, 5720, 2);
        circuit.cell("XI1", "inner", vec!["a".into(), "vss".into()]);
        let read = Circuit::parse(&circuit.spice("test")).unwrap();
        assert_eq!((read.name.as_str(), &read.ports), ("cell", &circuit.ports));
        assert_eq!(read.instances, circuit.instances);
    }

    #[test]
    fn garbled_netlists_are_refused() {
        let good = "* t\n.subckt c a b\nXM1 a b a b sg13_hv_nmos w=1u l=1u ng=1 m=2\n.ends c\n";
        assert!(Circuit::parse(good).is_ok());
        for (bad, words) in [
            ("XM1 a b a b sg13_hv_nmos w=1u l=1u\n.ends c\n", "outside"),
            (".subckt c a b\nXM1 a b a sg13_hv_nmos w=1u l=1u\n.ends c\n", "four nets"),
            (".subckt c a b\nXM1 a b a b sg13_hv_nmos w=1q l=1u\n.ends c\n", "w is not"),
            (".subckt c a b\nXM1 a b a b sg13_hv_nmos l=1u\n.ends c\n", "no w"),
            (".subckt c a b\nXM1 a b a b sg13_hv_nmos w=1u l=1u m=0\n.ends c\n", "not a count"),
            (".subckt c a b\nM1 a b a b sg13_hv_nmos w=1u l=1u\n.ends c\n", "not a subcircuit"),
            (".subckt c a b\nXM1 a b a b sg13_hv_nmos w=1u l=1u\n", "no .ends"),
            ("", "no .subckt"),
        ] {
            let err = format!("{:#}", Circuit::parse(bad).unwrap_err());
            assert!(err.contains(words), "{bad:?}: {err}");
        }
    }
}
