//! A small LEF reader of its own (not lef21, which writes our LEF): the macros with their ORIGIN, SIZE, FOREIGN and
//! pin rectangles, so that the LEF can be held against its GDS by a path independent of the writer.
//! Values stay in microns as written; what is not compared (OBS, properties, sites) is skipped statement by statement.

use std::fmt;

/// A reader error: file, line and reason.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct LefReadError {
    pub file: String,
    pub line: usize,
    pub reason: String,
}

impl fmt::Display for LefReadError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: line {}: {}", self.file, self.line, self.reason)
    }
}
impl std::error::Error for LefReadError {}

/// One rectangle of a pin's port on a named layer (microns, as written).
#[derive(Debug, Clone, PartialEq)]
pub struct LefRect {
    pub layer: String,
    pub rect: [f64; 4],
    pub line: usize,
}

/// A pin: its port rectangles, and any port geometry this reader does not compare (POLYGON, PATH, VIA), by line.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct LefPin {
    pub name: String,
    pub line: usize,
    pub rects: Vec<LefRect>,
    pub other: Vec<(String, usize)>,
}

/// `FOREIGN name [x y [orient]]`.
#[derive(Debug, Clone, PartialEq)]
pub struct LefForeign {
    pub name: String,
    pub offset: Option<(f64, f64)>,
    pub orient: Option<String>,
}

/// A macro as far as the check needs it.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct LefMacro {
    pub name: String,
    pub line: usize,
    pub origin: Option<(f64, f64)>,
    pub size: Option<(f64, f64)>,
    pub foreign: Option<LefForeign>,
    pub pins: Vec<LefPin>,
}

struct Tokens<'a> {
    file: &'a str,
    toks: Vec<(String, usize)>,
    at: usize,
}

impl<'a> Tokens<'a> {
    /// Words, `;` on its own, quoted strings whole, `#` comments dropped.
    fn new(file: &'a str, text: &str) -> Tokens<'a> {
        let mut toks = vec![];
        for (i, line) in text.lines().enumerate() {
            let mut cur = String::new();
            let mut quoted = false;
            for ch in line.chars() {
                if quoted {
                    cur.push(ch);
                    if ch == '"' {
                        quoted = false;
                    }
                    continue;
                }
                match ch {
                    '#' => break,
                    '"' => {
                        cur.push(ch);
                        quoted = true;
                    }
                    ';' => {
                        if !cur.is_empty() {
                            toks.push((std::mem::take(&mut cur), i + 1));
                        }
                        toks.push((";".into(), i + 1));
                    }
                    c if c.is_whitespace() => {
                        if !cur.is_empty() {
                            toks.push((std::mem::take(&mut cur), i + 1));
                        }
                    }
                    c => cur.push(c),
                }
            }
            if !cur.is_empty() {
                toks.push((cur, i + 1));
            }
        }
        Tokens { file, toks, at: 0 }
    }
    fn err(&self, reason: impl Into<String>) -> LefReadError {
        let line = self.toks.get(self.at.min(self.toks.len().saturating_sub(1))).map_or(0, |t| t.1);
        LefReadError { file: self.file.into(), line, reason: reason.into() }
    }
    fn line(&self) -> usize {
        self.toks.get(self.at).map_or_else(|| self.toks.last().map_or(0, |t| t.1), |t| t.1)
    }
    fn peek(&self) -> Option<&str> {
        self.toks.get(self.at).map(|t| t.0.as_str())
    }
    fn next(&mut self, what: &str) -> Result<String, LefReadError> {
        let t = self.toks.get(self.at).map(|t| t.0.clone()).ok_or_else(|| self.err(format!("file ends where {what} was expected")))?;
        self.at += 1;
        Ok(t)
    }
    fn num(&mut self, what: &str) -> Result<f64, LefReadError> {
        let t = self.next(what)?;
        t.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| {
            self.at -= 1;
            self.err(format!("{what}: '{t}' is not a number"))
        })
    }
    fn semi(&mut self, what: &str) -> Result<(), LefReadError> {
        let t = self.next(what)?;
        if t == ";" {
            Ok(())
        } else {
            self.at -= 1;
            Err(self.err(format!("{what}: ';' expected, found '{t}'")))
        }
    }
    /// Skip to the end of the current statement (past its `;`).
    fn skip_statement(&mut self, what: &str) -> Result<(), LefReadError> {
        while self.next(what)? != ";" {}
        Ok(())
    }
}

/// Every macro of a LEF text. `file` names the file in errors.
pub fn read_lef(text: &str, file: &str) -> Result<Vec<LefMacro>, LefReadError> {
    let mut t = Tokens::new(file, text);
    let mut out = vec![];
    while let Some(tok) = t.peek() {
        match tok {
            "MACRO" => {
                t.at += 1;
                out.push(read_macro(&mut t)?);
            }
            "END" => {
                // END LIBRARY, END UNITS, END <layer> ... at the top level: the word after END closes it
                t.at += 1;
                if t.next("the name after END")? == "LIBRARY" {
                    break;
                }
            }
            _ => t.skip_statement("a statement ending in ';'")?,
        }
    }
    Ok(out)
}

fn read_macro(t: &mut Tokens) -> Result<LefMacro, LefReadError> {
    let line = t.line();
    let name = t.next("the MACRO name")?;
    let mut m = LefMacro { name: name.clone(), line, ..Default::default() };
    loop {
        let what = format!("MACRO {name}");
        match t.next(&format!("END {name}"))?.as_str() {
            "END" => {
                if t.peek() == Some(name.as_str()) {
                    t.at += 1;
                    return Ok(m);
                }
                // the END of a block this reader skips (DENSITY): nothing more to consume
            }
            "ORIGIN" => {
                m.origin = Some((t.num("ORIGIN x")?, t.num("ORIGIN y")?));
                t.semi(&what)?;
            }
            "SIZE" => {
                let w = t.num("SIZE width")?;
                let by = t.next("BY")?;
                if by != "BY" {
                    t.at -= 1;
                    return Err(t.err(format!("SIZE: 'BY' expected, found '{by}'")));
                }
                m.size = Some((w, t.num("SIZE height")?));
                t.semi(&what)?;
            }
            "FOREIGN" => {
                let fname = t.next("the FOREIGN cell name")?;
                let mut f = LefForeign { name: fname, offset: None, orient: None };
                if t.peek() != Some(";") {
                    f.offset = Some((t.num("FOREIGN x")?, t.num("FOREIGN y")?));
                    if t.peek() != Some(";") {
                        f.orient = Some(t.next("FOREIGN orientation")?);
                    }
                }
                t.semi(&what)?;
                m.foreign = Some(f);
            }
            "PIN" => m.pins.push(read_pin(t)?),
            "OBS" => skip_block(t, "OBS")?,
            _ => t.skip_statement(&what)?,
        }
    }
}

/// A block whose statements all end in `;` and which closes with a bare END (OBS, PORT when not read).
fn skip_block(t: &mut Tokens, what: &str) -> Result<(), LefReadError> {
    loop {
        if t.peek() == Some("END") {
            t.at += 1;
            return Ok(());
        }
        t.skip_statement(what)?;
    }
}

fn read_pin(t: &mut Tokens) -> Result<LefPin, LefReadError> {
    let line = t.line();
    let name = t.next("the PIN name")?;
    let mut p = LefPin { name: name.clone(), line, ..Default::default() };
    let what = format!("PIN {name}");
    loop {
        match t.next(&format!("END {name}"))?.as_str() {
            "END" => {
                let n = t.next(&format!("END {name}"))?;
                if n != name {
                    t.at -= 1;
                    return Err(t.err(format!("PIN {name} closed by 'END {n}'")));
                }
                return Ok(p);
            }
            "PORT" => read_port(t, &mut p)?,
            _ => t.skip_statement(&what)?,
        }
    }
}

fn read_port(t: &mut Tokens, p: &mut LefPin) -> Result<(), LefReadError> {
    let what = format!("PORT of PIN {}", p.name);
    let mut layer: Option<String> = None;
    loop {
        let line = t.line();
        match t.next(&format!("END of the {what}"))?.as_str() {
            "END" => return Ok(()),
            "LAYER" => {
                layer = Some(t.next("the LAYER name")?);
                // SPACING / DESIGNRULEWIDTH / EXCEPTPGNET options do not move the shapes
                t.skip_statement(&what)?;
            }
            "RECT" => {
                if t.peek() == Some("MASK") {
                    t.at += 2;
                }
                let l = layer.clone().ok_or_else(|| t.err(format!("{what}: RECT before any LAYER")))?;
                let r = [t.num("RECT x0")?, t.num("RECT y0")?, t.num("RECT x1")?, t.num("RECT y1")?];
                t.semi(&what)?;
                p.rects.push(LefRect { layer: l, rect: [r[0].min(r[2]), r[1].min(r[3]), r[0].max(r[2]), r[1].max(r[3])], line });
            }
            kw @ ("POLYGON" | "PATH" | "VIA") => {
                p.other.push((kw.to_string(), line));
                t.skip_statement(&what)?;
            }
            _ => t.skip_statement(&what)?,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_origin_size_pins_and_skips_the_rest() {
        let s = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nUNITS\n DATABASE MICRONS 1000 ;\nEND UNITS\nMACRO a\n CLASS BLOCK ;\n \
                 FOREIGN a 0 0 N ;\n ORIGIN 1.5 -2 ;\n SIZE 10 BY 20.005 ;\n PIN x # comment ; END x\n DIRECTION INOUT ;\n \
                 PORT\n LAYER met1 ;\n RECT 0 0 1 1 ;\n LAYER met2 SPACING 0.1 ;\n RECT MASK 1 3 4 2 1 ;\n POLYGON 0 0 1 0 1 1 ;\n END\n \
                 END x\n OBS\n LAYER met1 ;\n RECT 0 0 10 20 ;\n END\nEND a\nMACRO b\n SIZE 1 BY 1 ;\nEND b\nEND LIBRARY\n";
        let m = read_lef(s, "t.lef").unwrap();
        assert_eq!(m.len(), 2);
        assert_eq!(m[0].origin, Some((1.5, -2.0)));
        assert_eq!(m[0].size, Some((10.0, 20.005)));
        assert_eq!(m[0].foreign.as_ref().map(|f| (f.offset, f.orient.clone())), Some((Some((0.0, 0.0)), Some("N".into()))));
        let p = &m[0].pins[0];
        assert_eq!(p.name, "x");
        assert_eq!(p.rects.len(), 2);
        assert_eq!(p.rects[1].layer, "met2");
        // corners given in any order are stored low-left first
        assert_eq!(p.rects[1].rect, [2.0, 1.0, 3.0, 4.0]);
        assert_eq!(p.other, vec![("POLYGON".to_string(), 18)]);
        assert_eq!(m[1].name, "b");
    }

    #[test]
    fn a_broken_file_names_the_line_and_the_reason() {
        let e = read_lef("MACRO a\n PIN x\n PORT\n LAYER met1 ;\n RECT 0 0 one 1 ;\n END\n END x\nEND a\n", "t.lef").unwrap_err();
        assert_eq!((e.file.as_str(), e.line), ("t.lef", 5));
        assert!(e.reason.contains("'one' is not a number"), "{e}");
        let e = read_lef("MACRO a\n PIN x\n END y\nEND a\n", "t.lef").unwrap_err();
        assert!(e.reason.contains("PIN x closed by 'END y'"), "{e}");
        let e = read_lef("MACRO a\n SIZE 1 BY 1 ;\n", "t.lef").unwrap_err();
        assert!(e.reason.contains("END a"), "{e}");
    }
}
