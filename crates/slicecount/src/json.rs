//! A small JSON reader and writer for the characterisation results, which hold only objects,
//! arrays, strings and finite numbers.

use std::fmt::Write as _;

#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    Null,
    Bool(bool),
    Number(f64),
    Text(String),
    List(Vec<Value>),
    Object(Vec<(String, Value)>),
}

impl Value {
    pub fn get(&self, key: &str) -> Result<&Value, String> {
        match self {
            Value::Object(fields) => fields
                .iter()
                .find(|(name, _)| name == key)
                .map(|(_, value)| value)
                .ok_or_else(|| format!("no field '{key}'")),
            _ => Err(format!("no field '{key}' in a value that is not an object")),
        }
    }

    pub fn number(&self) -> Result<f64, String> {
        match self {
            Value::Number(x) => Ok(*x),
            other => Err(format!("expected a number, found {}", other.kind())),
        }
    }

    pub fn text(&self) -> Result<&str, String> {
        match self {
            Value::Text(text) => Ok(text),
            other => Err(format!("expected a string, found {}", other.kind())),
        }
    }

    pub fn list(&self) -> Result<&[Value], String> {
        match self {
            Value::List(items) => Ok(items),
            other => Err(format!("expected a list, found {}", other.kind())),
        }
    }

    pub fn numbers(&self) -> Result<Vec<f64>, String> {
        self.list()?.iter().map(Value::number).collect()
    }

    pub fn table(&self) -> Result<Vec<Vec<f64>>, String> {
        self.list()?.iter().map(Value::numbers).collect()
    }

    fn kind(&self) -> &'static str {
        match self {
            Value::Null => "null",
            Value::Bool(_) => "a boolean",
            Value::Number(_) => "a number",
            Value::Text(_) => "a string",
            Value::List(_) => "a list",
            Value::Object(_) => "an object",
        }
    }
}

pub fn parse(text: &str) -> Result<Value, String> {
    let mut reader = Reader { bytes: text.as_bytes(), at: 0 };
    let value = reader.value()?;
    reader.space();
    if reader.at != reader.bytes.len() {
        return Err(reader.error("text after the value"));
    }
    Ok(value)
}

struct Reader<'a> {
    bytes: &'a [u8],
    at: usize,
}

impl Reader<'_> {
    fn error(&self, what: &str) -> String {
        let line = 1 + self.bytes[..self.at.min(self.bytes.len())].iter().filter(|&&b| b == b'\n').count();
        format!("line {line}: {what}")
    }

    fn space(&mut self) {
        while self.at < self.bytes.len() && self.bytes[self.at].is_ascii_whitespace() {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<u8> {
        self.space();
        self.bytes.get(self.at).copied()
    }

    fn expect(&mut self, byte: u8) -> Result<(), String> {
        if self.peek() == Some(byte) {
            self.at += 1;
            Ok(())
        } else {
            Err(self.error(&format!("expected '{}'", byte as char)))
        }
    }

    fn word(&mut self, word: &str, value: Value) -> Result<Value, String> {
        if self.bytes[self.at..].starts_with(word.as_bytes()) {
            self.at += word.len();
            Ok(value)
        } else {
            Err(self.error("unknown word"))
        }
    }

    fn value(&mut self) -> Result<Value, String> {
        match self.peek() {
            Some(b'{') => self.object(),
            Some(b'[') => self.list(),
            Some(b'"') => Ok(Value::Text(self.string()?)),
            Some(b't') => self.word("true", Value::Bool(true)),
            Some(b'f') => self.word("false", Value::Bool(false)),
            Some(b'n') => self.word("null", Value::Null),
            Some(b'-' | b'0'..=b'9') => self.number(),
            Some(_) => Err(self.error("unexpected character")),
            None => Err(self.error("unexpected end")),
        }
    }

    fn object(&mut self) -> Result<Value, String> {
        self.expect(b'{')?;
        let mut fields = Vec::new();
        if self.peek() == Some(b'}') {
            self.at += 1;
            return Ok(Value::Object(fields));
        }
        loop {
            if self.peek() != Some(b'"') {
                return Err(self.error("expected a field name"));
            }
            let name = self.string()?;
            if fields.iter().any(|(known, _)| *known == name) {
                return Err(self.error(&format!("field '{name}' given twice")));
            }
            self.expect(b':')?;
            fields.push((name, self.value()?));
            match self.peek() {
                Some(b',') => self.at += 1,
                Some(b'}') => {
                    self.at += 1;
                    return Ok(Value::Object(fields));
                }
                _ => return Err(self.error("expected ',' or '}'")),
            }
        }
    }

    fn list(&mut self) -> Result<Value, String> {
        self.expect(b'[')?;
        let mut items = Vec::new();
        if self.peek() == Some(b']') {
            self.at += 1;
            return Ok(Value::List(items));
        }
        loop {
            items.push(self.value()?);
            match self.peek() {
                Some(b',') => self.at += 1,
                Some(b']') => {
                    self.at += 1;
                    return Ok(Value::List(items));
                }
                _ => return Err(self.error("expected ',' or ']'")),
            }
        }
    }

    // escapes other than \" and \\ never occur in what the characteriser writes
    fn string(&mut self) -> Result<String, String> {
        self.expect(b'"')?;
        let mut out = Vec::new();
        loop {
            match self.bytes.get(self.at) {
                None | Some(b'\n') => return Err(self.error("unterminated string")),
                Some(b'"') => {
                    self.at += 1;
                    return String::from_utf8(out).map_err(|_| self.error("string is not UTF-8"));
                }
                Some(b'\\') => match self.bytes.get(self.at + 1) {
                    Some(&c @ (b'"' | b'\\')) => {
                        out.push(c);
                        self.at += 2;
                    }
                    _ => return Err(self.error("unsupported escape")),
                },
                Some(&c) => {
                    out.push(c);
                    self.at += 1;
                }
            }
        }
    }

    fn number(&mut self) -> Result<Value, String> {
        let start = self.at;
        while self.at < self.bytes.len() && matches!(self.bytes[self.at], b'-' | b'+' | b'.' | b'e' | b'E' | b'0'..=b'9') {
            self.at += 1;
        }
        let text = std::str::from_utf8(&self.bytes[start..self.at]).expect("ASCII digits");
        match text.parse::<f64>() {
            Ok(x) if x.is_finite() => Ok(Value::Number(x)),
            _ => Err(self.error(&format!("bad number '{text}'"))),
        }
    }
}

/// Writes the value with two spaces of indent per level, a table row of numbers on one line.
pub fn write(value: &Value) -> String {
    let mut out = String::new();
    put(&mut out, value, 0);
    out.push('\n');
    out
}

fn put(out: &mut String, value: &Value, depth: usize) {
    let indent = "  ".repeat(depth + 1);
    match value {
        Value::Null => out.push_str("null"),
        Value::Bool(b) => write!(out, "{b}").unwrap(),
        Value::Number(x) => {
            assert!(x.is_finite(), "JSON holds finite numbers only");
            write!(out, "{x}").unwrap()
        }
        Value::Text(text) => write!(out, "\"{}\"", text.replace('\\', "\\\\").replace('"', "\\\"")).unwrap(),
        Value::List(items) if items.iter().all(|item| matches!(item, Value::Number(_))) => {
            out.push('[');
            for (n, item) in items.iter().enumerate() {
                if n > 0 {
                    out.push_str(", ");
                }
                put(out, item, depth + 1);
            }
            out.push(']');
        }
        Value::List(items) => {
            out.push_str("[\n");
            for (n, item) in items.iter().enumerate() {
                out.push_str(&indent);
                put(out, item, depth + 1);
                out.push_str(if n + 1 < items.len() { ",\n" } else { "\n" });
            }
            write!(out, "{}]", "  ".repeat(depth)).unwrap();
        }
        Value::Object(fields) => {
            out.push_str("{\n");
            for (n, (name, item)) in fields.iter().enumerate() {
                write!(out, "{indent}\"{name}\": ").unwrap();
                put(out, item, depth + 1);
                out.push_str(if n + 1 < fields.len() { ",\n" } else { "\n" });
            }
            write!(out, "{}}}", "  ".repeat(depth)).unwrap();
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_back_what_it_writes() {
        let value = Value::Object(vec![
            ("name".into(), Value::Text("a \"b\"".into())),
            ("table".into(), Value::List(vec![
                Value::List(vec![Value::Number(0.1), Value::Number(-2.5e-7)]),
                Value::List(vec![Value::Number(3.0), Value::Number(1e12)]),
            ])),
            ("empty".into(), Value::Object(vec![])),
            ("flag".into(), Value::Bool(true)),
        ]);
        assert_eq!(parse(&write(&value)).unwrap(), value);
        assert_eq!(parse(&write(&value)).unwrap().get("table").unwrap().table().unwrap()[0][1], -2.5e-7);
    }

    #[test]
    fn refuses_garbled_text() {
        for text in ["", "{", "{\"a\": 1,}", "[1 2]", "{\"a\": 1} x", "{\"a\": nan}", "{\"a\": 1e999}", "\"open", "{\"a\": 1, \"a\": 2}"] {
            assert!(parse(text).is_err(), "{text:?} was read");
        }
    }

    #[test]
    fn names_a_missing_field() {
        let value = parse("{\"a\": [1, 2]}").unwrap();
        assert_eq!(value.get("a").unwrap().numbers().unwrap(), [1.0, 2.0]);
        assert!(value.get("b").unwrap_err().contains("'b'"));
        assert!(value.get("a").unwrap().text().is_err());
    }
}
