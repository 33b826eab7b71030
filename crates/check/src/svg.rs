//! A small SVG line plotter for the datasheet (Bode, noise density, spectrum): no font or image library needed.
use std::fmt::Write;

pub struct Series {
    pub label: String,
    pub pts: Vec<(f64, f64)>,
}

const COLORS: [&str; 6] = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#17becf"];

/// Plot series against x (log10 axis when `logx`), y linear; axes annotated with decades/ticks.
pub fn plot(title: &str, xlabel: &str, ylabel: &str, logx: bool, series: &[Series]) -> String {
    let (w, h, l, r, t, b) = (640.0, 400.0, 70.0, 150.0, 35.0, 50.0);
    let fx = |x: f64| if logx { x.max(1e-30).log10() } else { x };
    let pts = series.iter().flat_map(|s| s.pts.iter()).filter(|p| p.0.is_finite() && p.1.is_finite() && (!logx || p.0 > 0.0));
    let (mut x0, mut x1, mut y0, mut y1) = (f64::INFINITY, f64::NEG_INFINITY, f64::INFINITY, f64::NEG_INFINITY);
    for &(x, y) in pts {
        x0 = x0.min(fx(x));
        x1 = x1.max(fx(x));
        y0 = y0.min(y);
        y1 = y1.max(y);
    }
    if !x0.is_finite() {
        return format!("<svg xmlns='http://www.w3.org/2000/svg' width='{w}' height='60'><text x='10' y='30'>{title}: no data</text></svg>");
    }
    if logx {
        x0 = x0.floor();
        x1 = x1.ceil();
    }
    let ystep = nice_step((y1 - y0).max(1e-12) / 6.0);
    y0 = (y0 / ystep).floor() * ystep;
    y1 = (y1 / ystep).ceil() * ystep;
    if x1 <= x0 {
        x1 = x0 + 1.0;
    }
    if y1 <= y0 {
        y1 = y0 + ystep;
    }
    let px = |x: f64| l + (fx(x) - x0) / (x1 - x0) * (w - l - r);
    let pxr = |xr: f64| l + (xr - x0) / (x1 - x0) * (w - l - r);
    let py = |y: f64| t + (y1 - y) / (y1 - y0) * (h - t - b);
    let mut s = String::new();
    let _ = write!(s, "<svg xmlns='http://www.w3.org/2000/svg' width='{w}' height='{h}' font-family='sans-serif' font-size='11'>");
    let _ = write!(s, "<rect width='{w}' height='{h}' fill='white'/><text x='{}' y='20' font-size='13'>{title}</text>", l);
    // grid: decades on log x, six steps on y
    if logx {
        let mut d = x0;
        while d <= x1 + 1e-9 {
            let gx = pxr(d);
            let _ = write!(s, "<line x1='{gx:.1}' y1='{t}' x2='{gx:.1}' y2='{}' stroke='#ddd'/><text x='{gx:.1}' y='{}' text-anchor='middle'>1e{d}</text>", h - b, h - b + 15.0);
            d += 1.0;
        }
    } else {
        let xs = nice_step((x1 - x0) / 6.0);
        let mut d = (x0 / xs).ceil() * xs;
        while d <= x1 + 1e-12 {
            let gx = pxr(d);
            let _ = write!(s, "<line x1='{gx:.1}' y1='{t}' x2='{gx:.1}' y2='{}' stroke='#ddd'/><text x='{gx:.1}' y='{}' text-anchor='middle'>{}</text>", h - b, h - b + 15.0, fmt_tick(d));
            d += xs;
        }
    }
    let mut y = y0;
    while y <= y1 + 1e-12 {
        let gy = py(y);
        let _ = write!(s, "<line x1='{l}' y1='{gy:.1}' x2='{}' y2='{gy:.1}' stroke='#ddd'/><text x='{}' y='{:.1}' text-anchor='end'>{}</text>", w - r, l - 5.0, gy + 4.0, fmt_tick(y));
        y += ystep;
    }
    let _ = write!(s, "<rect x='{l}' y='{t}' width='{}' height='{}' fill='none' stroke='black'/>", w - l - r, h - t - b);
    let _ = write!(s, "<text x='{}' y='{}' text-anchor='middle'>{xlabel}</text>", (l + w - r) / 2.0, h - 10.0);
    let _ = write!(s, "<text x='15' y='{}' transform='rotate(-90 15 {})' text-anchor='middle'>{ylabel}</text>", (t + h - b) / 2.0, (t + h - b) / 2.0);
    for (i, se) in series.iter().enumerate() {
        let c = COLORS[i % COLORS.len()];
        let mut d = String::new();
        for &(x, yv) in se.pts.iter().filter(|p| p.0.is_finite() && p.1.is_finite() && (!logx || p.0 > 0.0)) {
            let _ = write!(d, "{}{:.1},{:.1}", if d.is_empty() { "M" } else { " L" }, px(x), py(yv.clamp(y0, y1)));
        }
        let _ = write!(s, "<path d='{d}' fill='none' stroke='{c}' stroke-width='1.3'/>");
        let _ = write!(s, "<line x1='{}' y1='{}' x2='{}' y2='{}' stroke='{c}' stroke-width='2'/><text x='{}' y='{}'>{}</text>", w - r + 10.0, t + 10.0 + 16.0 * i as f64, w - r + 30.0, t + 10.0 + 16.0 * i as f64, w - r + 35.0, t + 14.0 + 16.0 * i as f64, se.label);
    }
    s += "</svg>\n";
    s
}

fn nice_step(raw: f64) -> f64 {
    let p = 10f64.powf(raw.log10().floor());
    let m = raw / p;
    p * if m <= 1.0 { 1.0 } else if m <= 2.0 { 2.0 } else if m <= 5.0 { 5.0 } else { 10.0 }
}

fn fmt_tick(v: f64) -> String {
    let s = format!("{v:.3}");
    s.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// Read an ngspice `wrdata` file: columns x y [x y ...]; returns (x, y) of the first pair, or pair `k`.
pub fn read_wrdata(text: &str, k: usize) -> Vec<(f64, f64)> {
    text.lines()
        .filter_map(|l| {
            let v: Vec<f64> = l.split_whitespace().filter_map(|t| t.parse().ok()).collect();
            if v.len() >= 2 * k + 2 {
                Some((v[2 * k], v[2 * k + 1]))
            } else {
                None
            }
        })
        .collect()
}
