use super::tree::ParseError;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Word,
    Quoted,
    LeftParen,
    RightParen,
    LeftBrace,
    RightBrace,
    Colon,
    Semicolon,
    Comma,
    Comment,
}

#[derive(Debug, Clone, Copy)]
pub struct Token {
    pub kind: Kind,
    pub start: usize,
    pub end: usize,
    pub line: usize,
    // unescaped newline before this token
    pub newline: bool,
}

impl Kind {
    pub fn describe(self) -> &'static str {
        match self {
            Kind::Word => "word",
            Kind::Quoted => "quoted string",
            Kind::LeftParen => "'('",
            Kind::RightParen => "')'",
            Kind::LeftBrace => "'{'",
            Kind::RightBrace => "'}'",
            Kind::Colon => "':'",
            Kind::Semicolon => "';'",
            Kind::Comma => "','",
            Kind::Comment => "comment",
        }
    }
}

pub fn is_word(byte: u8) -> bool {
    byte.is_ascii_alphanumeric() || b"_.+-!*&|^'[]<>=~$/".contains(&byte)
}

pub fn tokens(text: &str, file: &str) -> Result<Vec<Token>, ParseError> {
    let bytes = text.as_bytes();
    let error = |line: usize, message: String| ParseError {
        file: file.to_string(),
        line,
        message,
    };
    let mut tokens = Vec::new();
    let mut position = 0;
    let mut line = 1;
    let mut newline = false;

    while position < bytes.len() {
        let byte = bytes[position];
        let start = position;
        let start_line = line;

        let kind = match byte {
            b'\n' => {
                line += 1;
                newline = true;
                position += 1;
                continue;
            }
            b' ' | b'\t' | b'\r' | b'\x0c' => {
                position += 1;
                continue;
            }
            b'\\' => {
                let mut next = position + 1;
                while next < bytes.len() && matches!(bytes[next], b' ' | b'\t' | b'\r') {
                    next += 1;
                }
                if next < bytes.len() && bytes[next] == b'\n' {
                    line += 1;
                    position = next + 1;
                    continue;
                }
                return Err(error(line, "stray character '\\'".to_string()));
            }
            b'/' if bytes.get(position + 1) == Some(&b'*') => {
                position += 2;
                loop {
                    if position + 1 >= bytes.len() {
                        return Err(error(start_line, "unterminated comment".to_string()));
                    }
                    if bytes[position] == b'*' && bytes[position + 1] == b'/' {
                        position += 2;
                        break;
                    }
                    if bytes[position] == b'\n' {
                        line += 1;
                    }
                    position += 1;
                }
                Kind::Comment
            }
            b'/' if bytes.get(position + 1) == Some(&b'/') => {
                while position < bytes.len() && bytes[position] != b'\n' {
                    position += 1;
                }
                while position > start && bytes[position - 1] == b'\r' {
                    position -= 1;
                }
                Kind::Comment
            }
            b'"' => {
                position += 1;
                loop {
                    match bytes.get(position) {
                        None | Some(b'\n') => {
                            return Err(error(start_line, "unterminated string".to_string()));
                        }
                        Some(b'"') => {
                            position += 1;
                            break;
                        }
                        Some(b'\\') => {
                            match bytes.get(position + 1) {
                                Some(b'\n') => line += 1,
                                Some(b'\r') if bytes.get(position + 2) == Some(&b'\n') => {
                                    line += 1;
                                    position += 1;
                                }
                                _ => {}
                            }
                            position += 2;
                        }
                        Some(_) => position += 1,
                    }
                }
                Kind::Quoted
            }
            b'(' => {
                position += 1;
                Kind::LeftParen
            }
            b')' => {
                position += 1;
                Kind::RightParen
            }
            b'{' => {
                position += 1;
                Kind::LeftBrace
            }
            b'}' => {
                position += 1;
                Kind::RightBrace
            }
            b':' => {
                position += 1;
                Kind::Colon
            }
            b';' => {
                position += 1;
                Kind::Semicolon
            }
            b',' => {
                position += 1;
                Kind::Comma
            }
            _ if is_word(byte) => {
                while position < bytes.len() && is_word(bytes[position]) {
                    // comment opener ends a word
                    if bytes[position] == b'/'
                        && matches!(bytes.get(position + 1), Some(b'*') | Some(b'/'))
                    {
                        break;
                    }
                    position += 1;
                }
                Kind::Word
            }
            _ => {
                let character = text[position..].chars().next().unwrap_or('?');
                return Err(error(
                    line,
                    format!("stray character '{}'", character.escape_default()),
                ));
            }
        };

        tokens.push(Token {
            kind,
            start,
            end: position,
            line: start_line,
            newline,
        });
        newline = false;
    }
    Ok(tokens)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kinds(text: &str) -> Vec<Kind> {
        tokens(text, "test.lib")
            .unwrap()
            .iter()
            .map(|token| token.kind)
            .collect()
    }

    #[test]
    fn simple_attribute() {
        assert_eq!(
            kinds("area : 1.5 ;"),
            vec![Kind::Word, Kind::Colon, Kind::Word, Kind::Semicolon]
        );
    }

    #[test]
    fn continuation_is_whitespace() {
        let found = tokens("values ( \\\n  \"1, 2\" \\\n);", "test.lib").unwrap();
        assert_eq!(found.len(), 5);
        assert_eq!(found[2].line, 2);
        assert!(!found[2].newline);
        assert_eq!(found[3].line, 3);
    }

    #[test]
    fn string_keeps_escapes() {
        let text = "\"a \\\" b\\\nc\"";
        let found = tokens(text, "test.lib").unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(&text[found[0].start..found[0].end], text);
    }

    #[test]
    fn slash_in_word() {
        let text = "a/b//c";
        let found = tokens(text, "test.lib").unwrap();
        assert_eq!(&text[found[0].start..found[0].end], "a/b");
        assert_eq!(found[1].kind, Kind::Comment);
    }

    #[test]
    fn stray_characters() {
        for character in ["@", "#", "%", "?", "`"] {
            let error = tokens(&format!("a : 1;\nb : {character};"), "test.lib").unwrap_err();
            assert_eq!(error.line, 2, "{character}");
            assert!(
                error.message.contains("stray character"),
                "{}",
                error.message
            );
        }
    }

    #[test]
    fn unterminated_string() {
        let error = tokens("a : 1;\nb : \"open;\nc : 2;", "test.lib").unwrap_err();
        assert_eq!(error.line, 2);
        assert!(error.message.contains("unterminated string"));
    }
}
