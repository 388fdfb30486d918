#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn eval(&self, value: &dyn Fn(&str) -> bool) -> bool {
        match self {
            Expr::Const(constant) => *constant,
            Expr::Var(name) => value(name),
            Expr::Not(inner) => !inner.eval(value),
            Expr::And(left, right) => left.eval(value) && right.eval(value),
            Expr::Or(left, right) => left.eval(value) || right.eval(value),
            Expr::Xor(left, right) => left.eval(value) ^ right.eval(value),
        }
    }

    pub fn variables(&self) -> Vec<String> {
        let mut names = Vec::new();
        self.collect(&mut names);
        names
    }

    fn collect(&self, names: &mut Vec<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(name) => {
                if !names.contains(name) {
                    names.push(name.clone());
                }
            }
            Expr::Not(inner) => inner.collect(names),
            Expr::And(left, right) | Expr::Or(left, right) | Expr::Xor(left, right) => {
                left.collect(names);
                right.collect(names);
            }
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn is_name(character: char) -> bool {
    character.is_ascii_alphanumeric() || matches!(character, '_' | '[' | ']' | '.')
}

fn tokens(text: &str) -> Result<Vec<Token>, String> {
    let mut found = Vec::new();
    let mut characters = text.char_indices().peekable();
    while let Some((start, character)) = characters.next() {
        let token = match character {
            ' ' | '\t' | '\r' | '\n' => continue,
            '!' => Token::Not,
            '\'' => Token::Prime,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            _ if is_name(character) => {
                let mut end = start + character.len_utf8();
                while let Some(&(next, following)) = characters.peek() {
                    if !is_name(following) {
                        break;
                    }
                    end = next + following.len_utf8();
                    characters.next();
                }
                Token::Name(text[start..end].to_string())
            }
            _ => return Err(format!("unexpected '{character}' in function {text}")),
        };
        found.push(token);
    }
    Ok(found)
}

pub fn parse_function(text: &str) -> Result<Expr, String> {
    let mut parser = Parser {
        text,
        tokens: tokens(text)?,
        position: 0,
    };
    let expr = parser.or()?;
    match parser.tokens.get(parser.position) {
        None => Ok(expr),
        Some(_) => Err(format!("unexpected text after the end of function {text}")),
    }
}

struct Parser<'a> {
    text: &'a str,
    tokens: Vec<Token>,
    position: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut expr = self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.position += 1;
            expr = Expr::Or(Box::new(expr), Box::new(self.xor()?));
        }
        Ok(expr)
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut expr = self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.position += 1;
            expr = Expr::Xor(Box::new(expr), Box::new(self.and()?));
        }
        Ok(expr)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut expr = self.unary()?;
        loop {
            match self.peek() {
                Some(Token::And) => self.position += 1,
                // juxtaposition is AND
                Some(Token::Name(_) | Token::Not | Token::Open) => {}
                _ => return Ok(expr),
            }
            expr = Expr::And(Box::new(expr), Box::new(self.unary()?));
        }
    }

    fn unary(&mut self) -> Result<Expr, String> {
        let token = self.peek().cloned();
        self.position += 1;
        let mut expr = match token {
            Some(Token::Not) => return Ok(Expr::Not(Box::new(self.unary()?))),
            Some(Token::Open) => {
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    return Err(format!("missing ')' in function {}", self.text));
                }
                self.position += 1;
                inner
            }
            Some(Token::Name(name)) => match name.as_str() {
                "0" => Expr::Const(false),
                "1" => Expr::Const(true),
                _ if name.starts_with(|first: char| first.is_ascii_digit()) => {
                    return Err(format!(
                        "{name} is not a pin or constant in function {}",
                        self.text
                    ));
                }
                _ => Expr::Var(name),
            },
            Some(_) => return Err(format!("misplaced operator in function {}", self.text)),
            None => return Err(format!("function {} ends early", self.text)),
        };
        while self.peek() == Some(&Token::Prime) {
            self.position += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // all input assignments
    fn truth_table(names: &[&str], check: impl Fn(&dyn Fn(&str) -> bool, &[bool])) {
        for row in 0..1usize << names.len() {
            let bits: Vec<bool> = (0..names.len()).map(|bit| row >> bit & 1 == 1).collect();
            let value = |name: &str| bits[names.iter().position(|known| *known == name).unwrap()];
            check(&value, &bits);
        }
    }

    fn agrees(text: &str, names: &[&str], reference: fn(&[bool]) -> bool) {
        let expr = parse_function(text).unwrap();
        assert_eq!(expr.variables(), names, "{text}");
        truth_table(names, |value, bits| {
            assert_eq!(expr.eval(value), reference(bits), "{text} at {bits:?}");
        });
    }

    #[test]
    fn kit_functions() {
        agrees("!(!A_N*B*C)", &["A_N", "B", "C"], |v| {
            !(!v[0] && v[1] && v[2])
        });
        agrees("((A1*A2)+B1)", &["A1", "A2", "B1"], |v| {
            (v[0] && v[1]) || v[2]
        });
        agrees(
            "!((A1*A2)+(B1*B2)+C1)",
            &["A1", "A2", "B1", "B2", "C1"],
            |v| !((v[0] && v[1]) || (v[2] && v[3]) || v[4]),
        );
        agrees("(A0*!S)+(S*A1)", &["A0", "S", "A1"], |v| {
            if v[1] {
                v[2]
            } else {
                v[0]
            }
        });
        agrees("!(A^B)", &["A", "B"], |v| v[0] == v[1]);
    }

    #[test]
    fn operator_forms() {
        agrees("A B' | C", &["A", "B", "C"], |v| (v[0] && !v[1]) || v[2]);
        agrees("A & B ^ C + D", &["A", "B", "C", "D"], |v| {
            ((v[0] && v[1]) ^ v[2]) || v[3]
        });
        agrees("A | B ^ C", &["A", "B", "C"], |v| v[0] || (v[1] ^ v[2]));
        agrees("!A'", &["A"], |v| v[0]);
        assert!(parse_function("1 * !0").unwrap().eval(&|_| false));
        assert_eq!(
            parse_function("A * 0").unwrap(),
            Expr::And(
                Box::new(Expr::Var("A".into())),
                Box::new(Expr::Const(false))
            )
        );
    }

    #[test]
    fn garbled_functions() {
        for text in ["(A*B", "A*", "A+*B", "", "A#B", "A)", "2"] {
            assert!(parse_function(text).is_err(), "{text}");
        }
    }
}
