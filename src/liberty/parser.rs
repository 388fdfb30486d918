use std::path::Path;

use super::lexer::{tokens, Kind, Token};
use super::tree::{Comment, Complex, Document, Group, ParseError, Simple, Statement};

pub fn read(path: &Path) -> Result<Document, ParseError> {
    let file = path.display().to_string();
    match std::fs::read_to_string(path) {
        Ok(text) => parse(&text, &file),
        Err(error) => Err(ParseError {
            file,
            line: 0,
            message: format!("cannot read file: {error}"),
        }),
    }
}

pub fn parse(text: &str, file: &str) -> Result<Document, ParseError> {
    let mut parser = Parser {
        text,
        file,
        tokens: tokens(text, file)?,
        position: 0,
        misplaced: None,
    };
    parser.document()
}

struct Parser<'a> {
    text: &'a str,
    file: &'a str,
    tokens: Vec<Token>,
    position: usize,
    // first badly indented closing brace
    misplaced: Option<(String, usize)>,
}

impl Parser<'_> {
    fn error(&self, line: usize, message: String) -> ParseError {
        ParseError {
            file: self.file.to_string(),
            line,
            message,
        }
    }

    fn raw(&self, token: &Token) -> &str {
        &self.text[token.start..token.end]
    }

    fn peek(&self) -> Option<Token> {
        self.tokens.get(self.position).copied()
    }

    fn peek_inside(&self) -> Result<Option<Token>, ParseError> {
        match self.peek() {
            Some(token) if token.kind == Kind::Comment => {
                Err(self.error(token.line, "comment inside a statement".to_string()))
            }
            other => Ok(other),
        }
    }

    fn comment(&mut self, token: Token) -> Statement {
        self.position += 1;
        Statement::Comment(Comment {
            text: self.raw(&token).to_string(),
            line: token.line,
        })
    }

    fn document(&mut self) -> Result<Document, ParseError> {
        let mut items = Vec::new();
        while let Some(token) = self.peek() {
            match token.kind {
                Kind::Comment => items.push(self.comment(token)),
                Kind::Word => match self.statement()? {
                    Statement::Group(group) => items.push(Statement::Group(group)),
                    _ => {
                        let name = self.raw(&token);
                        return Err(
                            self.error(token.line, format!("attribute {name} outside a group"))
                        );
                    }
                },
                kind => {
                    return Err(self.error(token.line, format!("unexpected {}", kind.describe())));
                }
            }
        }
        if !items.iter().any(|item| matches!(item, Statement::Group(_))) {
            return Err(self.error(1, "no library group".to_string()));
        }
        Ok(Document { items })
    }

    fn statement(&mut self) -> Result<Statement, ParseError> {
        let head = self.tokens[self.position];
        let name = self.raw(&head).to_string();
        self.position += 1;

        let Some(next) = self.peek_inside()? else {
            return Err(self.error(head.line, format!("incomplete statement {name}")));
        };
        match next.kind {
            Kind::Colon => {
                self.position += 1;
                let value = self.value(&name, head.line)?;
                Ok(Statement::Simple(Simple {
                    name,
                    value,
                    line: head.line,
                }))
            }
            Kind::LeftParen => {
                self.position += 1;
                let args = self.args(&name, head.line)?;
                match self.peek_inside()? {
                    Some(token) if token.kind == Kind::Semicolon => {
                        self.position += 1;
                        Ok(Statement::Complex(Complex {
                            name,
                            args,
                            line: head.line,
                        }))
                    }
                    Some(token) if token.kind == Kind::LeftBrace => {
                        self.position += 1;
                        let body = self.body(&name, &head)?;
                        Ok(Statement::Group(Group {
                            name,
                            args,
                            body,
                            line: head.line,
                        }))
                    }
                    _ => Err(self.error(head.line, format!("missing semicolon after {name}"))),
                }
            }
            kind => Err(self.error(
                next.line,
                format!(
                    "expected ':' or '(' after {name}, found {}",
                    kind.describe()
                ),
            )),
        }
    }

    fn value(&mut self, name: &str, line: usize) -> Result<String, ParseError> {
        let mut first: Option<Token> = None;
        let mut last: Option<Token> = None;
        loop {
            let Some(token) = self.peek_inside()? else {
                return Err(self.error(line, format!("missing semicolon after {name}")));
            };
            if token.kind == Kind::Semicolon {
                self.position += 1;
                break;
            }
            if token.kind == Kind::RightBrace || (token.newline && first.is_some()) {
                return Err(self.error(line, format!("missing semicolon after {name}")));
            }
            let quoted = first.is_some_and(|first| first.kind == Kind::Quoted);
            match token.kind {
                Kind::Quoted if first.is_none() => {}
                Kind::Word | Kind::LeftParen | Kind::RightParen if !quoted => {}
                kind => {
                    return Err(self.error(
                        token.line,
                        format!("unexpected {} in the value of {name}", kind.describe()),
                    ));
                }
            }
            first.get_or_insert(token);
            last = Some(token);
            self.position += 1;
        }
        match (first, last) {
            (Some(first), Some(last)) => Ok(self.text[first.start..last.end].to_string()),
            _ => Err(self.error(line, format!("missing value for {name}"))),
        }
    }

    fn args(&mut self, name: &str, line: usize) -> Result<Vec<String>, ParseError> {
        let mut args = Vec::new();
        let mut item: Option<(Token, Token)> = None;
        let mut after_comma = false;
        loop {
            let Some(token) = self.peek_inside()? else {
                return Err(self.error(line, format!("missing ')' in {name}")));
            };
            self.position += 1;
            match token.kind {
                Kind::RightParen | Kind::Comma => {
                    match item.take() {
                        Some((first, last)) => {
                            args.push(self.text[first.start..last.end].to_string());
                        }
                        None if token.kind == Kind::Comma || after_comma => {
                            return Err(self.error(token.line, format!("empty argument in {name}")));
                        }
                        None => {}
                    }
                    if token.kind == Kind::RightParen {
                        return Ok(args);
                    }
                    after_comma = true;
                }
                Kind::Quoted if item.is_none() => item = Some((token, token)),
                Kind::Word if item.is_none_or(|(first, _)| first.kind == Kind::Word) => {
                    let first = item.map_or(token, |(first, _)| first);
                    item = Some((first, token));
                }
                Kind::Semicolon | Kind::LeftBrace | Kind::RightBrace => {
                    return Err(self.error(line, format!("missing ')' in {name}")));
                }
                kind => {
                    return Err(self.error(
                        token.line,
                        format!("unexpected {} in the arguments of {name}", kind.describe()),
                    ));
                }
            }
        }
    }

    fn body(&mut self, name: &str, head: &Token) -> Result<Vec<Statement>, ParseError> {
        let mut body = Vec::new();
        loop {
            let Some(token) = self.peek() else {
                // Blame the first group whose closing brace is indented unlike its opening,
                // because brace counting alone finds the loss only at the end of the file.
                let (name, line) = self
                    .misplaced
                    .clone()
                    .unwrap_or_else(|| (name.to_string(), head.line));
                return Err(self.error(line, format!("group {name} is not closed")));
            };
            match token.kind {
                Kind::RightBrace => {
                    self.position += 1;
                    if self.misplaced.is_none() {
                        let opening = self.indentation(head.start);
                        let closing = self.indentation(token.start);
                        if opening.is_some() && closing.is_some() && opening != closing {
                            self.misplaced = Some((name.to_string(), head.line));
                        }
                    }
                    return Ok(body);
                }
                Kind::Comment => body.push(self.comment(token)),
                Kind::Word => body.push(self.statement()?),
                kind => {
                    return Err(self.error(token.line, format!("unexpected {}", kind.describe())));
                }
            }
        }
    }

    // column of a line-leading token
    fn indentation(&self, offset: usize) -> Option<usize> {
        let before = &self.text[..offset];
        let line_start = before.rfind('\n').map_or(0, |newline| newline + 1);
        let lead = &before[line_start..];
        lead.bytes()
            .all(|byte| byte == b' ' || byte == b'\t')
            .then_some(lead.len())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fails(text: &str) -> ParseError {
        parse(text, "test.lib").unwrap_err()
    }

    #[test]
    fn statements() {
        let doc = parse(
            "library (x) {\n  a : \"s\";\n  b : A & B;\n  c (1,pf);\n  d () {\n  }\n}\n",
            "test.lib",
        )
        .unwrap();
        let library = doc.library().unwrap();
        assert_eq!(library.args, vec!["x"]);
        assert_eq!(library.simple("a").unwrap().value, "\"s\"");
        assert_eq!(library.simple("b").unwrap().value, "A & B");
        assert_eq!(library.complex("c").unwrap().args, vec!["1", "pf"]);
        assert_eq!(library.groups("d").next().unwrap().line, 5);
    }

    #[test]
    fn values_table() {
        let doc = parse(
            "g () {\n  values ( \\\n    \"1, 2\", \\\n    \"3, 4\" \\\n  );\n}\n",
            "t",
        )
        .unwrap();
        let values = doc.library().unwrap().complex("values").unwrap();
        assert_eq!(values.args, vec!["\"1, 2\"", "\"3, 4\""]);
    }

    #[test]
    fn comments_become_statements() {
        let doc = parse("/* a */\ng () {\n  // b\n  x : 1;\n}\n// c\n", "t").unwrap();
        assert_eq!(doc.items.len(), 3);
        let body = &doc.library().unwrap().body;
        assert!(matches!(&body[0], Statement::Comment(comment) if comment.text == "// b"));
    }

    #[test]
    fn comment_inside_statement() {
        let error = fails("g () {\n  x : /* no */ 1;\n}\n");
        assert_eq!(error.line, 2);
        assert!(error.message.contains("comment inside a statement"));
        assert_eq!(fails("g () {\n  c (1, // no\n  2);\n}\n").line, 2);
    }

    #[test]
    fn missing_semicolon() {
        let error = fails("g () {\n  x : 1\n  y : 2;\n}\n");
        assert_eq!(
            (error.line, error.message.as_str()),
            (2, "missing semicolon after x")
        );
        assert_eq!(fails("g () {\n  y : 2;\n  x : 1\n}\n").line, 3);
        assert_eq!(fails("g () {\n  c (1)\n  y : 2;\n}\n").line, 2);
    }

    #[test]
    fn unclosed_group() {
        let error = fails("library (x) {\n  cell (a) {\n    pin (A) {\n      d : 1;\n  }\n}\n");
        assert_eq!(
            (error.line, error.message.as_str()),
            (3, "group pin is not closed")
        );
        assert_eq!(fails("g () { h () { x : 1; }").line, 1);
    }

    #[test]
    fn refused_forms() {
        assert_eq!(fails("").line, 1);
        assert_eq!(fails("/* only */\n").message, "no library group");
        assert_eq!(fails("g () {\n}\n;\n").line, 3);
        assert_eq!(fails("g () {\n  h () {\n  };\n}\n").line, 3);
        assert_eq!(fails("g () {\n  c (1,,2);\n}\n").line, 2);
        assert_eq!(fails("g () {\n  x : \"a\" b;\n}\n").line, 2);
        assert_eq!(fails("a : 1;\n").message, "attribute a outside a group");
        assert_eq!(fails("g () {\n  }\n}\n").line, 3);
    }

    #[test]
    fn unreadable_file() {
        let error = read(Path::new("no/such/file.lib")).unwrap_err();
        assert_eq!((error.file.as_str(), error.line), ("no/such/file.lib", 0));
        assert!(error.message.contains("os error"), "{}", error.message);
    }
}
