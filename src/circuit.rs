//! A flat schematic: kit devices on named nets, written as one SPICE subcircuit.

use crate::units::format_length;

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
        let mut text = format!("* {title}\n.subckt {} {}\n", self.name, self.ports.join(" "));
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
}
