//! datasheet_diff COMMITTED GENERATED: exit 0 when the committed datasheet says what the current bench results give
//! (ciliafront_check::datasheet::stale), else print every difference and exit 1; 2 when a file cannot be read.
use std::process::ExitCode;

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    if args.len() != 2 {
        eprintln!("usage: datasheet_diff COMMITTED.md GENERATED.md");
        return ExitCode::from(2);
    }
    let read = |p: &str| std::fs::read_to_string(p).map_err(|e| format!("{p}: {e}"));
    let (old, new) = match (read(&args[0]), read(&args[1])) {
        (Ok(a), Ok(b)) => (a, b),
        (Err(e), _) | (_, Err(e)) => {
            eprintln!("datasheet_diff: {e}");
            return ExitCode::from(2);
        }
    };
    let d = ciliafront_check::datasheet::stale(&old, &new);
    if d.is_empty() {
        println!("DOCS {}: says what the results give ({} rows held)", args[0], new.lines().filter(|l| l.starts_with("| ") && !l.starts_with("| row")).count());
        return ExitCode::SUCCESS;
    }
    for l in &d {
        println!("STALE {}: {l}", args[0]);
    }
    println!("STALE {}: {} differences from {} (rewrite it: make docs)", args[0], d.len(), args[1]);
    ExitCode::from(1)
}
