// Liberty reader: groups, simple and complex attributes

use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub attrs: Vec<(String, String)>,
    pub complex: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn attr(&self, name: &str) -> Option<&str> {
        self.attrs.iter().find(|(n, _)| n == name).map(|(_, v)| v.as_str())
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.complex.iter().find(|(n, _)| n == name).map(|(_, v)| v.as_slice())
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    pub fn child(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups.iter().find(|g| g.kind == kind && g.args.first().map(|a| a.as_str()) == Some(name))
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Tok {
    Word(String),
    Quoted(String),
    Sym(char),
}

fn lex(text: &str) -> Result<Vec<(Tok, usize)>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut out = Vec::new();
    let mut line = 1;
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c == '\n' {
            line += 1;
            i += 1;
        } else if c.is_whitespace() || c == '\\' {
            i += 1;
        } else if c == '/' && chars.get(i + 1) == Some(&'*') {
            let start = line;
            i += 2;
            loop {
                if i + 1 >= chars.len() {
                    return Err(format!("line {start}: comment not closed"));
                }
                if chars[i] == '\n' {
                    line += 1;
                }
                if chars[i] == '*' && chars[i + 1] == '/' {
                    i += 2;
                    break;
                }
                i += 1;
            }
        } else if c == '"' {
            let start = line;
            let mut s = String::new();
            i += 1;
            loop {
                let Some(&d) = chars.get(i) else {
                    return Err(format!("line {start}: string not closed"));
                };
                i += 1;
                if d == '"' {
                    break;
                }
                if d == '\\' && chars.get(i) == Some(&'\n') {
                    line += 1;
                    i += 1;
                    continue;
                }
                if d == '\n' {
                    line += 1;
                }
                s.push(d);
            }
            out.push((Tok::Quoted(s), line));
        } else if "(){};:,".contains(c) {
            out.push((Tok::Sym(c), line));
            i += 1;
        } else {
            let start = i;
            while i < chars.len() && !chars[i].is_whitespace() && !"(){};:,\"".contains(chars[i]) {
                i += 1;
            }
            out.push((Tok::Word(chars[start..i].iter().collect()), line));
        }
    }
    Ok(out)
}

struct Reader {
    toks: Vec<(Tok, usize)>,
    at: usize,
}

impl Reader {
    fn line(&self) -> usize {
        self.toks.get(self.at).or(self.toks.last()).map(|t| t.1).unwrap_or(0)
    }

    fn next(&mut self) -> Option<Tok> {
        let t = self.toks.get(self.at).map(|t| t.0.clone());
        self.at += 1;
        t
    }

    fn peek(&self) -> Option<&Tok> {
        self.toks.get(self.at).map(|t| &t.0)
    }

    fn value(&mut self) -> Result<String, String> {
        match self.next() {
            Some(Tok::Word(w)) | Some(Tok::Quoted(w)) => Ok(w),
            other => Err(format!("line {}: expected a value, found {other:?}", self.line())),
        }
    }

    /// The statements of a group body up to its closing brace.
    fn body(&mut self, group: &mut Group) -> Result<(), String> {
        loop {
            match self.peek() {
                Some(Tok::Sym('}')) => {
                    self.at += 1;
                    return Ok(());
                }
                None => return Err(format!("group {} not closed", group.kind)),
                _ => {}
            }
            let name = match self.next() {
                Some(Tok::Word(w)) => w,
                other => return Err(format!("line {}: expected a name, found {other:?}", self.line())),
            };
            match self.next() {
                Some(Tok::Sym(':')) => {
                    let mut value = self.value()?;
                    // an expression value may continue up to the semicolon
                    while let Some(Tok::Word(_)) | Some(Tok::Quoted(_)) = self.peek() {
                        value.push(' ');
                        value.push_str(&self.value()?);
                    }
                    match self.peek() {
                        Some(Tok::Sym(';')) => self.at += 1,
                        Some(Tok::Sym('}')) => {}
                        other => {
                            return Err(format!("line {}: expected ';' after {name}, found {other:?}", self.line()))
                        }
                    }
                    group.attrs.push((name, value));
                }
                Some(Tok::Sym('(')) => {
                    let mut args = Vec::new();
                    loop {
                        match self.next() {
                            Some(Tok::Sym(')')) => break,
                            Some(Tok::Sym(',')) => {}
                            Some(Tok::Word(w)) | Some(Tok::Quoted(w)) => args.push(w),
                            other => {
                                return Err(format!("line {}: bad argument {other:?} of {name}", self.line()))
                            }
                        }
                    }
                    match self.next() {
                        Some(Tok::Sym('{')) => {
                            let mut child = Group { kind: name, args, attrs: vec![], complex: vec![], groups: vec![] };
                            self.body(&mut child)?;
                            group.groups.push(child);
                        }
                        Some(Tok::Sym(';')) => group.complex.push((name, args)),
                        other => return Err(format!("line {}: expected '{{' or ';' after {name}(...), found {other:?}", self.line())),
                    }
                }
                other => return Err(format!("line {}: expected ':' or '(' after {name}, found {other:?}", self.line())),
            }
        }
    }
}

/// Parse a whole file holding one top group (a library).
pub fn parse(text: &str) -> Result<Group, String> {
    let mut reader = Reader { toks: lex(text)?, at: 0 };
    let mut top = Group { kind: String::new(), args: vec![], attrs: vec![], complex: vec![], groups: vec![] };
    // the file is read as the body of an unnamed group closed by the end of file
    let last = reader.toks.last().map(|t| t.1).unwrap_or(1);
    reader.toks.push((Tok::Sym('}'), last));
    reader.body(&mut top)?;
    if reader.at != reader.toks.len() {
        return Err(format!("line {}: text after the last group", reader.line()));
    }
    if top.groups.len() != 1 || !top.attrs.is_empty() || !top.complex.is_empty() {
        return Err("a Liberty file must hold exactly one library group".into());
    }
    Ok(top.groups.remove(0))
}

pub fn read(path: &Path) -> Result<Group, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    parse(&text).map_err(|e| format!("{}: {e}", path.display()))
}

/// Numbers of a values or index string such as "1, 2, 3".
pub fn numbers(text: &str) -> Result<Vec<f64>, String> {
    text.split(',')
        .map(|s| s.trim().parse::<f64>().map_err(|_| format!("bad number '{}'", s.trim())))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = r#"/* header */
library (demo) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (inv) {
    area : 3.6;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (tmpl) {
          index_1 ("0.1, 0.2");
          values ( \
            "1, 2", \
            "3, 4" \
          );
        }
      }
    }
  }
}
"#;

    #[test]
    fn reads_groups_and_attributes() {
        let lib = parse(SMALL).unwrap();
        assert_eq!(lib.args, vec!["demo"]);
        assert_eq!(lib.attr("time_unit"), Some("1ns"));
        assert_eq!(lib.complex("capacitive_load_unit").unwrap(), ["1", "pf"]);
        let cell = lib.child("cell", "inv").unwrap();
        assert_eq!(cell.attr("area"), Some("3.6"));
        let y = cell.child("pin", "Y").unwrap();
        assert_eq!(y.attr("function"), Some("!A"));
        let timing = y.children("timing").next().unwrap();
        let rise = timing.children("cell_rise").next().unwrap();
        assert_eq!(rise.complex("values").unwrap(), ["1, 2", "3, 4"]);
        assert_eq!(numbers(&rise.complex("index_1").unwrap()[0]).unwrap(), vec![0.1, 0.2]);
    }

    #[test]
    fn garbled_files_fail() {
        assert!(parse("library (a) { cell (b) { area : 1; }").is_err());
        assert!(parse("library (a) { area 1; }").is_err());
        assert!(parse("library (a) { /* open").is_err());
        assert!(parse("").is_err());
        assert!(numbers("1, x").is_err());
    }
}
