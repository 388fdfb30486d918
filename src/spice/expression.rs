use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Number(f64),
    Name(String),
    Symbol(&'static str),
}

#[derive(Debug)]
enum Node {
    Number(f64),
    Name(String),
    Negate(Box<Node>),
    Binary(&'static str, Box<Node>, Box<Node>),
    Call(String, Vec<Node>),
    Choice(Box<Node>, Box<Node>, Box<Node>),
}

const SYMBOLS: [&str; 15] = [
    "==", "!=", "<=", ">=", "<", ">", "+", "-", "*", "/", "(", ")", ",", "?", ":",
];

pub fn evaluate(text: &str, names: &BTreeMap<String, f64>) -> Result<f64, String> {
    let tokens = tokens(text).map_err(|error| format!("expression '{text}': {error}"))?;
    let mut parser = Parser {
        tokens: &tokens,
        position: 0,
    };
    let node = parser
        .choice()
        .and_then(|node| match parser.peek() {
            None => Ok(node),
            Some(token) => Err(format!("{} is left over", describe(token))),
        })
        .map_err(|error| format!("expression '{text}': {error}"))?;
    value(&node, names).map_err(|error| format!("expression '{text}': {error}"))
}

// scale suffix, then unit letters
fn number(text: &str) -> Option<(f64, usize)> {
    let bytes = text.as_bytes();
    let digits = |mut at: usize| {
        while at < bytes.len() && bytes[at].is_ascii_digit() {
            at += 1;
        }
        at
    };
    let mut end = digits(0);
    let mut mantissa = end > 0;
    if end < bytes.len() && bytes[end] == b'.' {
        let after = digits(end + 1);
        mantissa |= after > end + 1;
        end = after;
    }
    if !mantissa {
        return None;
    }
    if end < bytes.len() && bytes[end].eq_ignore_ascii_case(&b'e') {
        let mut at = end + 1;
        if at < bytes.len() && (bytes[at] == b'+' || bytes[at] == b'-') {
            at += 1;
        }
        let after = digits(at);
        if after > at {
            end = after;
        }
    }
    let base: f64 = text[..end].parse().ok()?;

    let mut letters = end;
    while letters < bytes.len() && bytes[letters].is_ascii_alphabetic() {
        letters += 1;
    }
    let suffix = text[end..letters].to_ascii_lowercase();
    let scale = if suffix.starts_with("meg") {
        1e6
    } else {
        match suffix.chars().next() {
            Some('f') => 1e-15,
            Some('p') => 1e-12,
            Some('n') => 1e-9,
            Some('u') => 1e-6,
            Some('m') => 1e-3,
            Some('k') => 1e3,
            Some('g') => 1e9,
            Some('t') => 1e12,
            _ => 1.0,
        }
    };
    Some((base * scale, letters))
}

fn tokens(text: &str) -> Result<Vec<Token>, String> {
    let mut tokens = Vec::new();
    let mut at = 0;
    while at < text.len() {
        let rest = &text[at..];
        let first = rest.chars().next().unwrap_or(' ');
        if first.is_whitespace() {
            at += first.len_utf8();
            continue;
        }
        if first.is_ascii_digit() || first == '.' {
            let (number, length) =
                number(rest).ok_or_else(|| format!("'{}' is not a number", word(rest)))?;
            tokens.push(Token::Number(number));
            at += length;
            continue;
        }
        if first.is_ascii_alphabetic() || first == '_' {
            let name = word(rest);
            tokens.push(Token::Name(name.to_string()));
            at += name.len();
            continue;
        }
        let symbol = SYMBOLS
            .iter()
            .find(|symbol| rest.starts_with(**symbol))
            .ok_or_else(|| format!("'{first}' cannot be read"))?;
        tokens.push(Token::Symbol(symbol));
        at += symbol.len();
    }
    Ok(tokens)
}

fn word(text: &str) -> &str {
    let end = text
        .find(|c: char| !(c.is_ascii_alphanumeric() || c == '_' || c == '.'))
        .unwrap_or(text.len());
    &text[..end]
}

fn describe(token: &Token) -> String {
    match token {
        Token::Number(number) => format!("number {number}"),
        Token::Name(name) => format!("name {name}"),
        Token::Symbol(symbol) => format!("'{symbol}'"),
    }
}

struct Parser<'a> {
    tokens: &'a [Token],
    position: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn take(&mut self, symbol: &'static str) -> bool {
        if self.peek() == Some(&Token::Symbol(symbol)) {
            self.position += 1;
            return true;
        }
        false
    }

    fn expect(&mut self, symbol: &'static str) -> Result<(), String> {
        if self.take(symbol) {
            return Ok(());
        }
        match self.peek() {
            Some(token) => Err(format!("'{symbol}' expected, not {}", describe(token))),
            None => Err(format!("'{symbol}' expected at the end")),
        }
    }

    fn choice(&mut self) -> Result<Node, String> {
        let condition = self.comparison()?;
        if !self.take("?") {
            return Ok(condition);
        }
        let chosen = self.choice()?;
        self.expect(":")?;
        let other = self.choice()?;
        Ok(Node::Choice(
            Box::new(condition),
            Box::new(chosen),
            Box::new(other),
        ))
    }

    fn comparison(&mut self) -> Result<Node, String> {
        let mut left = self.sum()?;
        while let Some(symbol) = ["==", "!=", "<=", ">=", "<", ">"]
            .into_iter()
            .find(|symbol| self.peek() == Some(&Token::Symbol(symbol)))
        {
            self.position += 1;
            let right = self.sum()?;
            left = Node::Binary(symbol, Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn sum(&mut self) -> Result<Node, String> {
        let mut left = self.product()?;
        loop {
            let symbol = if self.take("+") {
                "+"
            } else if self.take("-") {
                "-"
            } else {
                return Ok(left);
            };
            let right = self.product()?;
            left = Node::Binary(symbol, Box::new(left), Box::new(right));
        }
    }

    fn product(&mut self) -> Result<Node, String> {
        let mut left = self.unary()?;
        loop {
            let symbol = if self.take("*") {
                "*"
            } else if self.take("/") {
                "/"
            } else {
                return Ok(left);
            };
            let right = self.unary()?;
            left = Node::Binary(symbol, Box::new(left), Box::new(right));
        }
    }

    fn unary(&mut self) -> Result<Node, String> {
        if self.take("-") {
            return Ok(Node::Negate(Box::new(self.unary()?)));
        }
        if self.take("+") {
            return self.unary();
        }
        self.term()
    }

    fn term(&mut self) -> Result<Node, String> {
        let token = self
            .peek()
            .cloned()
            .ok_or("the expression ends where a term is expected")?;
        self.position += 1;
        match token {
            Token::Number(number) => Ok(Node::Number(number)),
            Token::Name(name) => {
                if !self.take("(") {
                    return Ok(Node::Name(name));
                }
                let mut arguments = vec![self.choice()?];
                while self.take(",") {
                    arguments.push(self.choice()?);
                }
                self.expect(")")?;
                Ok(Node::Call(name.to_ascii_lowercase(), arguments))
            }
            Token::Symbol("(") => {
                let inner = self.choice()?;
                self.expect(")")?;
                Ok(inner)
            }
            Token::Symbol(symbol) => Err(format!("'{symbol}' cannot start a term")),
        }
    }
}

fn look_up(name: &str, names: &BTreeMap<String, f64>) -> Option<f64> {
    names
        .get(&name.to_ascii_lowercase())
        .or_else(|| names.get(name))
        .or_else(|| {
            names
                .iter()
                .find(|(known, _)| known.eq_ignore_ascii_case(name))
                .map(|(_, value)| value)
        })
        .copied()
}

fn value(node: &Node, names: &BTreeMap<String, f64>) -> Result<f64, String> {
    match node {
        Node::Number(number) => Ok(*number),
        Node::Name(name) => look_up(name, names).ok_or_else(|| format!("unknown name {name}")),
        Node::Negate(inner) => Ok(-value(inner, names)?),
        Node::Choice(condition, chosen, other) => {
            if value(condition, names)? != 0.0 {
                value(chosen, names)
            } else {
                value(other, names)
            }
        }
        Node::Binary(symbol, left, right) => {
            let left = value(left, names)?;
            let right = value(right, names)?;
            let truth = |holds: bool| if holds { 1.0 } else { 0.0 };
            match *symbol {
                "+" => Ok(left + right),
                "-" => Ok(left - right),
                "*" => Ok(left * right),
                "/" if right == 0.0 => Err(format!("{left} divided by zero")),
                "/" => Ok(left / right),
                "==" => Ok(truth(left == right)),
                "!=" => Ok(truth(left != right)),
                "<" => Ok(truth(left < right)),
                ">" => Ok(truth(left > right)),
                "<=" => Ok(truth(left <= right)),
                ">=" => Ok(truth(left >= right)),
                other => Err(format!("operator '{other}' is not known")),
            }
        }
        Node::Call(function, arguments) => {
            let values = arguments
                .iter()
                .map(|argument| value(argument, names))
                .collect::<Result<Vec<f64>, String>>()?;
            call(function, &values)
        }
    }
}

fn call(function: &str, values: &[f64]) -> Result<f64, String> {
    let wanted = match function {
        "sqrt" | "abs" | "exp" | "log" => 1,
        "min" | "max" => 2,
        _ => return Err(format!("function {function} is not known")),
    };
    if values.len() != wanted {
        return Err(format!(
            "{function} takes {wanted} argument(s), not {}",
            values.len()
        ));
    }
    let first = values[0];
    match function {
        "sqrt" if first < 0.0 => Err(format!("sqrt of negative {first}")),
        "sqrt" => Ok(first.sqrt()),
        "abs" => Ok(first.abs()),
        "exp" => Ok(first.exp()),
        "log" if first <= 0.0 => Err(format!("log of {first}")),
        "log" => Ok(first.ln()),
        "min" => Ok(first.min(values[1])),
        _ => Ok(first.max(values[1])),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
    }

    fn plain(text: &str) -> Result<f64, String> {
        evaluate(text, &BTreeMap::new())
    }

    #[test]
    fn scale_suffixes_and_units() {
        let cases = [
            ("1f", 1e-15),
            ("2P", 2e-12),
            ("740.00n", 740e-9),
            ("0.35u", 0.35e-6),
            ("3m", 3e-3),
            ("3M", 3e-3),
            ("4k", 4e3),
            ("1.5meg", 1.5e6),
            ("1.5MEG", 1.5e6),
            ("2g", 2e9),
            ("1t", 1e12),
            ("4e-9", 4e-9),
            ("2.5E3", 2.5e3),
            (".5", 0.5),
            ("10v", 10.0),
            ("1.5uF", 1.5e-6),
            ("2megohm", 2e6),
            ("3ns", 3e-9),
        ];
        for (text, expected) in cases {
            let value = plain(text).unwrap();
            assert!(close(value, expected), "{text} gave {value}");
        }
    }

    #[test]
    fn precedence_and_functions() {
        assert!(close(plain("1 + 2 * 3").unwrap(), 7.0));
        assert!(close(plain("(1 + 2) * 3").unwrap(), 9.0));
        assert!(close(plain("8 / 4 / 2").unwrap(), 1.0));
        assert!(close(plain("2 - 3 - 4").unwrap(), -5.0));
        assert!(close(plain("-2 * -3").unwrap(), 6.0));
        assert!(close(plain("1 + 2 < 4").unwrap(), 1.0));
        assert!(close(
            plain("sqrt(0.74*0.13)").unwrap(),
            (0.74f64 * 0.13).sqrt()
        ));
        assert!(close(
            plain("abs(-3) + min(1, 2) + max(1, 2)").unwrap(),
            6.0
        ));
        assert!(close(plain("log(exp(2))").unwrap(), 2.0));
        assert!(close(plain("SQRT(4)").unwrap(), 2.0));
    }

    #[test]
    fn names_are_case_insensitive() {
        let names = BTreeMap::from([
            ("w".to_string(), 0.74e-6),
            ("l".to_string(), 0.13e-6),
            ("m".to_string(), 1.0),
            ("sg13g2_lv_nmos_delvto_mm".to_string(), 0.0039),
        ]);
        let value = evaluate("SG13G2_LV_NMOS_DELVTO_MM/sqrt(M*l*W*1e12)", &names).unwrap();
        assert!(close(value, 0.0039 / (0.74f64 * 0.13).sqrt()));
    }

    #[test]
    fn ternary_with_not_equal() {
        let names = |mm_ok: f64| BTreeMap::from([("mm_ok".to_string(), mm_ok)]);
        assert_eq!(evaluate("(mm_ok != 1 ? 0 : 1)", &names(1.0)).unwrap(), 1.0);
        assert_eq!(evaluate("(mm_ok != 1 ? 0 : 1)", &names(0.0)).unwrap(), 0.0);
        assert_eq!(evaluate("1 == 1 ? 2 : 3 + 4", &names(0.0)).unwrap(), 2.0);
        assert_eq!(evaluate("0 ? 2 : 1 ? 5 : 6", &names(0.0)).unwrap(), 5.0);
        assert_eq!(plain("2 >= 3 ? 1 : 2 <= 3").unwrap(), 1.0);
    }

    #[test]
    fn garbled_expressions_fail() {
        let cases = [
            ("2 * * 3", "'*' cannot start a term"),
            ("(1 + 2", "')' expected at the end"),
            ("1 + 2)", "')' is left over"),
            ("1 ? 2", "':' expected"),
            ("", "ends where a term is expected"),
            ("3 # 4", "'#' cannot be read"),
            ("sqrt(1, 2)", "sqrt takes 1"),
            ("floor(2.5)", "function floor is not known"),
            ("1 / 0", "divided by zero"),
        ];
        for (text, part) in cases {
            let error = plain(text).unwrap_err();
            assert!(error.contains(part), "{text}: {error}");
            assert!(error.contains(&format!("'{text}'")), "{error}");
        }
    }

    #[test]
    fn unknown_name_fails() {
        let names = BTreeMap::from([("w".to_string(), 1e-6)]);
        let error = evaluate("w * sg13g2_lv_nmos_dw_mm", &names).unwrap_err();
        assert!(
            error.contains("unknown name sg13g2_lv_nmos_dw_mm"),
            "{error}"
        );
    }
}
