//! GDSII stream records.

use std::io::{self, Write};

use crate::{Cell, Library};

pub const HEADER: u16 = 0x0002;
pub const BGNLIB: u16 = 0x0102;
pub const LIBNAME: u16 = 0x0206;
pub const UNITS: u16 = 0x0305;
pub const ENDLIB: u16 = 0x0400;
pub const BGNSTR: u16 = 0x0502;
pub const STRNAME: u16 = 0x0606;
pub const ENDSTR: u16 = 0x0700;
pub const BOUNDARY: u16 = 0x0800;
pub const SREF: u16 = 0x0A00;
pub const TEXT: u16 = 0x0C00;
pub const LAYER: u16 = 0x0D02;
pub const DATATYPE: u16 = 0x0E02;
pub const XY: u16 = 0x1003;
pub const ENDEL: u16 = 0x1100;
pub const SNAME: u16 = 0x1206;
pub const TEXTTYPE: u16 = 0x1602;
pub const STRING: u16 = 0x1906;
pub const STRANS: u16 = 0x1A01;

const REFLECT_X: u16 = 0x8000;

// a fixed date keeps rebuilt streams identical
const DATE: [i16; 12] = [2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0];

fn record<W: Write>(out: &mut W, kind: u16, payload: &[u8]) -> io::Result<()> {
    let length = payload.len() + 4;
    assert!(length <= 0xFFFF, "GDS record too long");
    out.write_all(&(length as u16).to_be_bytes())?;
    out.write_all(&kind.to_be_bytes())?;
    out.write_all(payload)
}

fn int2s(values: &[i16]) -> Vec<u8> {
    values.iter().flat_map(|v| v.to_be_bytes()).collect()
}

fn int4s(values: &[i32]) -> Vec<u8> {
    values.iter().flat_map(|v| v.to_be_bytes()).collect()
}

fn ascii(text: &str) -> Vec<u8> {
    let mut bytes = text.as_bytes().to_vec();
    if bytes.len() % 2 == 1 {
        bytes.push(0);
    }
    bytes
}

/// An eight-byte GDSII real: sign bit, excess-64 base-16 exponent, 56-bit mantissa.
pub fn real8(value: f64) -> [u8; 8] {
    if value == 0.0 {
        return [0; 8];
    }
    let sign = if value < 0.0 { 0x80u8 } else { 0 };
    let mut mantissa = value.abs();
    let mut exponent: i32 = 64;
    while mantissa >= 1.0 {
        mantissa /= 16.0;
        exponent += 1;
    }
    while mantissa < 1.0 / 16.0 {
        mantissa *= 16.0;
        exponent -= 1;
    }
    let bits = (mantissa * (1u64 << 56) as f64).round() as u64;
    let mut out = [0u8; 8];
    out[0] = sign | exponent as u8;
    out[1..].copy_from_slice(&bits.to_be_bytes()[1..]);
    out
}

fn coordinate(value: i64) -> i32 {
    i32::try_from(value).expect("coordinate outside the GDS range")
}

fn write_cell<W: Write>(cell: &Cell, out: &mut W) -> io::Result<()> {
    record(out, BGNSTR, &int2s(&DATE))?;
    record(out, STRNAME, &ascii(&cell.name))?;

    for (layer, rect) in &cell.shapes {
        record(out, BOUNDARY, &[])?;
        record(out, LAYER, &int2s(&[layer.number as i16]))?;
        record(out, DATATYPE, &int2s(&[layer.datatype as i16]))?;
        let (x0, y0, x1, y1) = (coordinate(rect.x0), coordinate(rect.y0), coordinate(rect.x1), coordinate(rect.y1));
        record(out, XY, &int4s(&[x0, y0, x1, y0, x1, y1, x0, y1, x0, y0]))?;
        record(out, ENDEL, &[])?;
    }

    for label in &cell.labels {
        record(out, TEXT, &[])?;
        record(out, LAYER, &int2s(&[label.layer.number as i16]))?;
        record(out, TEXTTYPE, &int2s(&[label.layer.datatype as i16]))?;
        record(out, XY, &int4s(&[coordinate(label.x), coordinate(label.y)]))?;
        record(out, STRING, &ascii(&label.text))?;
        record(out, ENDEL, &[])?;
    }

    for instance in &cell.instances {
        record(out, SREF, &[])?;
        record(out, SNAME, &ascii(&instance.cell))?;
        if instance.transform.mirror_x {
            record(out, STRANS, &REFLECT_X.to_be_bytes())?;
        }
        record(out, XY, &int4s(&[coordinate(instance.transform.dx), coordinate(instance.transform.dy)]))?;
        record(out, ENDEL, &[])?;
    }

    record(out, ENDSTR, &[])
}

/// Cells in an order where every cell follows the cells it places.
fn ordered(library: &Library) -> Vec<&Cell> {
    fn visit<'a>(library: &'a Library, cell: &'a Cell, done: &mut Vec<&'a Cell>) {
        if done.iter().any(|c| c.name == cell.name) {
            return;
        }
        for instance in &cell.instances {
            if let Some(child) = library.cell(&instance.cell) {
                visit(library, child, done);
            }
        }
        done.push(cell);
    }
    let mut done = Vec::new();
    for cell in &library.cells {
        visit(library, cell, &mut done);
    }
    done
}

pub fn write_library<W: Write>(library: &Library, out: &mut W) -> io::Result<()> {
    record(out, HEADER, &int2s(&[600]))?;
    record(out, BGNLIB, &int2s(&DATE))?;
    record(out, LIBNAME, &ascii(&library.name))?;
    let mut units = Vec::new();
    units.extend_from_slice(&real8(1e-3));
    units.extend_from_slice(&real8(1e-9));
    record(out, UNITS, &units)?;
    for cell in ordered(library) {
        write_cell(cell, out)?;
    }
    record(out, ENDLIB, &[])
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::{Layer, Rect, Transform};

    fn records(bytes: &[u8]) -> Vec<(u16, Vec<u8>)> {
        let mut out = Vec::new();
        let mut at = 0;
        while at < bytes.len() {
            let length = u16::from_be_bytes([bytes[at], bytes[at + 1]]) as usize;
            let kind = u16::from_be_bytes([bytes[at + 2], bytes[at + 3]]);
            out.push((kind, bytes[at + 4..at + length].to_vec()));
            at += length;
        }
        out
    }

    #[test]
    fn real8_known_values() {
        assert_eq!(real8(1.0), [0x41, 0x10, 0, 0, 0, 0, 0, 0]);
        assert_eq!(real8(-2.0), [0xC1, 0x20, 0, 0, 0, 0, 0, 0]);
        assert_eq!(real8(0.0), [0; 8]);
        // 1e-3 and 1e-9 as KLayout and other writers store them
        assert_eq!(real8(1e-3), [0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0]);
        assert_eq!(real8(1e-9), [0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54]);
    }

    #[test]
    fn boundary_is_closed_rectangle() {
        let mut library = Library::new("lib");
        let mut cell = Cell::new("box");
        cell.rect(Layer::new(8, 0), Rect::new(0, 0, 160, 450));
        library.add(cell);
        let mut bytes = Vec::new();
        library.write_gds(&mut bytes).unwrap();
        let recs = records(&bytes);
        let kinds: Vec<u16> = recs.iter().map(|r| r.0).collect();
        assert_eq!(
            kinds,
            vec![HEADER, BGNLIB, LIBNAME, UNITS, BGNSTR, STRNAME, BOUNDARY, LAYER, DATATYPE, XY, ENDEL, ENDSTR, ENDLIB]
        );
        let xy = &recs[9].1;
        let values: Vec<i32> = xy.chunks(4).map(|c| i32::from_be_bytes([c[0], c[1], c[2], c[3]])).collect();
        assert_eq!(values, vec![0, 0, 160, 0, 160, 450, 0, 450, 0, 0]);
        assert_eq!(recs[7].1, vec![0, 8]);
    }

    #[test]
    fn names_are_padded_to_even_length() {
        assert_eq!(ascii("abc"), b"abc\0".to_vec());
        assert_eq!(ascii("ab"), b"ab".to_vec());
    }

    #[test]
    fn mirrored_reference_and_child_first() {
        let mut library = Library::new("lib");
        let mut top = Cell::new("top");
        top.place("leaf", Transform::mirrored(480, 7560));
        library.add(top);
        let mut leaf = Cell::new("leaf");
        leaf.label(Layer::new(8, 25), 10, 20, "VDD");
        library.add(leaf);
        let mut bytes = Vec::new();
        library.write_gds(&mut bytes).unwrap();
        let recs = records(&bytes);
        let names: Vec<Vec<u8>> = recs.iter().filter(|r| r.0 == STRNAME).map(|r| r.1.clone()).collect();
        assert_eq!(names, vec![b"leaf".to_vec(), b"top\0".to_vec()]);
        let strans = recs.iter().find(|r| r.0 == STRANS).unwrap();
        assert_eq!(strans.1, vec![0x80, 0x00]);
        let text = recs.iter().find(|r| r.0 == STRING).unwrap();
        assert_eq!(text.1, b"VDD\0".to_vec());
    }
}
