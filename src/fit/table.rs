// Numeric CSV tables with a header row and '#' comment lines

use std::fs;
use std::path::Path;

use anyhow::{Context, Result, bail};

/// Finite rows under a header of exactly `columns`
pub fn read(path: impl AsRef<Path>, columns: &[&str]) -> Result<Vec<Vec<f64>>> {
    let path = path.as_ref();
    let text =
        fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse(&text, columns).with_context(|| format!("bad table {}", path.display()))
}

pub fn parse(text: &str, columns: &[&str]) -> Result<Vec<Vec<f64>>> {
    let header = columns.join(",");
    let mut seen_header = false;
    let mut rows = Vec::new();

    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        if line.starts_with('#') {
            continue;
        }
        if !seen_header {
            if line.trim() != header {
                bail!("line {number}: expected the header {header:?}, got {line:?}");
            }
            seen_header = true;
            continue;
        }

        let cells: Vec<&str> = line.split(',').map(str::trim).collect();
        if cells.len() != columns.len() {
            bail!(
                "line {number}: {} fields where {} columns are named, in {line:?}",
                cells.len(),
                columns.len()
            );
        }
        let mut row = Vec::with_capacity(cells.len());
        for (cell, column) in cells.iter().zip(columns) {
            let value: f64 = cell
                .parse()
                .ok()
                .filter(|value: &f64| value.is_finite())
                .with_context(|| {
                    format!("line {number}: {column} is {cell:?}, not a finite number")
                })?;
            row.push(value);
        }
        rows.push(row);
    }

    if !seen_header {
        bail!("no header line {header:?}");
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    const COLUMNS: [&str; 2] = ["vbs_v", "rd_pct"];

    #[test]
    fn comments_are_skipped() {
        let rows = parse(
            "# made by a script\nvbs_v,rd_pct\n# note\n0.00,0.711\n0.30,1.602\n",
            &COLUMNS,
        )
        .unwrap();
        assert_eq!(rows, vec![vec![0.0, 0.711], vec![0.3, 1.602]]);
    }

    #[test]
    fn garbled_lines_are_named() {
        let cases = [
            ("vbs_v,rd_pct\n0.00,0.711\n0.05\n", "line 3"),
            ("vbs_v,rd_pct\n0.00,0.711,1\n", "line 2"),
            ("vbs_v,rd_pct\n0.00,O.711\n", "line 2"),
            ("vbs_v,rd_pct\n0.00,NaN\n", "line 2"),
            ("vbs_v,rd_pct\n\n0.00,0.711\n", "line 2"),
            ("# only a comment\nrd_pct,vbs_v\n", "line 2"),
        ];
        for (text, line) in cases {
            let error = format!("{:#}", parse(text, &COLUMNS).unwrap_err());
            assert!(error.contains(line), "{text:?}: {error}");
        }
        assert!(parse("# nothing else\n", &COLUMNS).is_err());
    }
}
