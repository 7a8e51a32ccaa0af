// Boolean expressions in Liberty syntax

use std::collections::BTreeMap;

/// A parsed expression over pin and state names.
#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Not,
    PostNot,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut out = Vec::new();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        match c {
            ' ' | '\t' => {
                // Liberty reads a space between two operands as AND
                i += 1;
                continue;
            }
            '!' => out.push(Token::Not),
            '\'' => out.push(Token::PostNot),
            '&' | '*' => out.push(Token::And),
            '|' | '+' => out.push(Token::Or),
            '^' => out.push(Token::Xor),
            '(' => out.push(Token::Open),
            ')' => out.push(Token::Close),
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let start = i;
                while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                    i += 1;
                }
                out.push(Token::Name(chars[start..i].iter().collect()));
                continue;
            }
            other => return Err(format!("unexpected character '{other}' in '{text}'")),
        }
        i += 1;
    }
    Ok(out)
}

struct Parser {
    tokens: Vec<Token>,
    at: usize,
    text: String,
}

impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            let right = self.xor()?;
            left = Expr::Or(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            let right = self.and()?;
            left = Expr::Xor(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        loop {
            match self.peek() {
                Some(Token::And) => {
                    self.at += 1;
                }
                // two operands side by side
                Some(Token::Name(_)) | Some(Token::Not) | Some(Token::Open) => {}
                _ => break,
            }
            let right = self.unary()?;
            left = Expr::And(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        let mut expr = match self.peek().cloned() {
            Some(Token::Not) => {
                self.at += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some(Token::Open) => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    return Err(format!("missing ')' in '{}'", self.text));
                }
                self.at += 1;
                inner
            }
            Some(Token::Name(name)) => {
                self.at += 1;
                match name.as_str() {
                    "0" => Expr::Const(false),
                    "1" => Expr::Const(true),
                    _ if name.chars().next().is_some_and(|c| c.is_ascii_digit()) => {
                        return Err(format!("bad name '{name}' in '{}'", self.text))
                    }
                    _ => Expr::Var(name),
                }
            }
            _ => return Err(format!("missing operand in '{}'", self.text)),
        };
        while self.peek() == Some(&Token::PostNot) {
            self.at += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr, String> {
        let mut parser = Parser { tokens: tokens(text)?, at: 0, text: text.to_string() };
        if parser.tokens.is_empty() {
            return Err("empty expression".into());
        }
        let expr = parser.or()?;
        if parser.at != parser.tokens.len() {
            return Err(format!("unexpected '{:?}' in '{text}'", parser.tokens[parser.at]));
        }
        Ok(expr)
    }

    /// Value under an assignment. A name that the assignment lacks is an error.
    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Expr::Const(v) => *v,
            Expr::Var(name) => *values.get(name).ok_or_else(|| format!("no value for {name}"))?,
            Expr::Not(a) => !a.eval(values)?,
            Expr::And(a, b) => a.eval(values)? && b.eval(values)?,
            Expr::Or(a, b) => a.eval(values)? || b.eval(values)?,
            Expr::Xor(a, b) => a.eval(values)? ^ b.eval(values)?,
        })
    }

    pub fn names(&self) -> Vec<String> {
        let mut out = Vec::new();
        self.collect(&mut out);
        out.sort();
        out.dedup();
        out
    }

    fn collect(&self, out: &mut Vec<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(name) => out.push(name.clone()),
            Expr::Not(a) => a.collect(out),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect(out);
                b.collect(out);
            }
        }
    }

    /// Verilog form, with each name mapped.
    pub fn verilog(&self, map: &dyn Fn(&str) -> String) -> String {
        match self {
            Expr::Const(v) => (if *v { "1'b1" } else { "1'b0" }).to_string(),
            Expr::Var(name) => map(name),
            Expr::Not(a) => format!("~{}", a.verilog(map)),
            Expr::And(a, b) => format!("({} & {})", a.verilog(map), b.verilog(map)),
            Expr::Or(a, b) => format!("({} | {})", a.verilog(map), b.verilog(map)),
            Expr::Xor(a, b) => format!("({} ^ {})", a.verilog(map), b.verilog(map)),
        }
    }
}

/// Every assignment of the names, in counting order with the first name as
/// the most significant bit.
pub fn assignments(names: &[String]) -> Vec<BTreeMap<String, bool>> {
    let n = names.len();
    (0..(1u32 << n))
        .map(|bits| {
            names
                .iter()
                .enumerate()
                .map(|(i, name)| (name.clone(), bits & (1 << (n - 1 - i)) != 0))
                .collect()
        })
        .collect()
}

/// A Liberty `when` string for an assignment, in the given name order.
pub fn when_string(names: &[String], values: &BTreeMap<String, bool>) -> String {
    names
        .iter()
        .map(|name| if values[name] { name.clone() } else { format!("!{name}") })
        .collect::<Vec<_>>()
        .join("&")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn at(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(n, v)| (n.to_string(), *v)).collect()
    }

    #[test]
    fn mux_function() {
        let expr = Expr::parse("(A0*!S)+(A1*S)").unwrap();
        assert!(expr.eval(&at(&[("A0", true), ("A1", false), ("S", false)])).unwrap());
        assert!(!expr.eval(&at(&[("A0", true), ("A1", false), ("S", true)])).unwrap());
        assert_eq!(expr.names(), vec!["A0", "A1", "S"]);
    }

    #[test]
    fn precedence_and_postfix() {
        // AND binds tighter than OR, and a quote negates what stands before it
        let expr = Expr::parse("A | B & C'").unwrap();
        assert!(expr.eval(&at(&[("A", true), ("B", false), ("C", true)])).unwrap());
        assert!(expr.eval(&at(&[("A", false), ("B", true), ("C", false)])).unwrap());
        assert!(!expr.eval(&at(&[("A", false), ("B", true), ("C", true)])).unwrap());
        // a space is an AND
        let expr = Expr::parse("A B").unwrap();
        assert!(!expr.eval(&at(&[("A", true), ("B", false)])).unwrap());
    }

    #[test]
    fn garbled_expressions_fail() {
        for text in ["", "A &", "(A | B", "A $ B", "A )"] {
            assert!(Expr::parse(text).is_err(), "{text}");
        }
        let expr = Expr::parse("A & B").unwrap();
        assert!(expr.eval(&at(&[("A", true)])).is_err());
    }

    #[test]
    fn assignments_count_from_zero() {
        let names = vec!["A".to_string(), "B".to_string()];
        let all = assignments(&names);
        assert_eq!(all.len(), 4);
        assert_eq!(when_string(&names, &all[1]), "!A&B");
    }
}
