pub struct Histogram {
    pub title: String,
    pub values: Vec<f64>,
    pub bin: f64,
    pub bound: f64,
    pub unit: String,
}

const WIDTH: usize = 640;
const HEIGHT: usize = 400;
const LEFT: usize = 40;
const RIGHT: usize = 600;
const TOP: usize = 60;
const AXIS: usize = 320;
const MOST_BINS: usize = 100_000;

const WHITE: u8 = 0;
const GREY: u8 = 1;
const BLACK: u8 = 2;
const RED: u8 = 3;

// entries in the order of the indices above
const PALETTE: [[u8; 3]; 4] = [[255, 255, 255], [160, 160, 160], [0, 0, 0], [255, 0, 0]];

const DESCENDING: &str = "gpqy";

const SIGNATURE: [u8; 8] = [0x89, b'P', b'N', b'G', 0x0D, 0x0A, 0x1A, 0x0A];

pub fn draw(histogram: &Histogram) -> Result<Vec<u8>, String> {
    printable(&histogram.title, "title")?;
    printable(&histogram.unit, "unit")?;
    let bins = bins(&histogram.values, histogram.bin, histogram.bound)?;
    if bins.len() > RIGHT - LEFT {
        return Err(format!(
            "{} bins do not fit {} pixel columns; use a wider bin",
            bins.len(),
            RIGHT - LEFT
        ));
    }
    let frame = Frame::new(&bins, histogram.bin);
    let tallest = tallest(&bins)?;
    let most = bins[tallest].1;
    let mut canvas = Canvas::new();

    // bars
    for (position, (_, count)) in bins.iter().enumerate() {
        if *count == 0 {
            continue;
        }
        let (start, end) = frame.bar(position);
        canvas.fill(start, end, AXIS - height(*count, most), AXIS, GREY);
    }

    // bound lines
    for edge in [-histogram.bound, histogram.bound] {
        let column = frame.column(edge);
        canvas.fill(column, column + 1, TOP, AXIS, RED);
    }

    // axis and ticks
    canvas.fill(LEFT, RIGHT, AXIS, AXIS + 1, BLACK);
    let step = frame.step();
    let mut tick = (frame.low / step as f64).ceil() as i64 * step;
    while tick as f64 <= frame.high {
        let column = frame.column(tick as f64);
        canvas.fill(column, column + 1, AXIS + 1, AXIS + 6, BLACK);
        canvas.centred(column, AXIS + 10, &tick.to_string(), 2);
        tick += step;
    }

    // text
    let (start, end) = frame.bar(tallest);
    let label_row = AXIS - height(most, most) - 20;
    canvas.centred((start + end) / 2, label_row, &most.to_string(), 2);
    canvas.centred((LEFT + RIGHT) / 2, AXIS + 40, &histogram.unit, 2);
    let title_scale = if width(&histogram.title, 2) <= WIDTH {
        2
    } else {
        1
    };
    canvas.centred(WIDTH / 2, 10, &histogram.title, title_scale);

    Ok(encode(&canvas))
}

pub fn bins(values: &[f64], bin: f64, bound: f64) -> Result<Vec<(f64, usize)>, String> {
    if values.is_empty() {
        return Err("no values to draw".to_string());
    }
    if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
        return Err(format!("value {bad} is not a finite number"));
    }
    if !(bin.is_finite() && bin > 0.0) {
        return Err(format!("bin width {bin} is not a positive number"));
    }
    if !(bound.is_finite() && bound > 0.0) {
        return Err(format!("bound {bound} is not a positive number"));
    }
    let low = values.iter().fold(-bound, |low, value| low.min(*value));
    let high = values.iter().fold(bound, |high, value| high.max(*value));
    if (high - low) / bin >= MOST_BINS as f64 {
        return Err(format!(
            "values from {low} to {high} need more than {MOST_BINS} bins of {bin}"
        ));
    }

    let first = index(low, bin);
    let last = index(high, bin);
    let mut counts = vec![0; (last - first + 1) as usize];
    for value in values {
        counts[(index(*value, bin) - first) as usize] += 1;
    }
    Ok(counts
        .into_iter()
        .enumerate()
        .map(|(position, count)| ((first + position as i64) as f64 * bin, count))
        .collect())
}

// position of the bin with the highest count, the first of equal ones
pub fn tallest(bins: &[(f64, usize)]) -> Result<usize, String> {
    if bins.is_empty() {
        return Err("no bin to pick the tallest from".to_string());
    }
    let mut best = 0;
    for (position, (_, count)) in bins.iter().enumerate() {
        if *count > bins[best].1 {
            best = position;
        }
    }
    Ok(best)
}

// Correct the quotient against the edges as reported, since the division can round a value
// on an edge into the bin below it.
fn index(value: f64, bin: f64) -> i64 {
    let mut index = (value / bin).floor() as i64;
    if (index + 1) as f64 * bin <= value {
        index += 1;
    }
    if index as f64 * bin > value {
        index -= 1;
    }
    index
}

struct Frame {
    low: f64,
    high: f64,
    count: usize,
}

impl Frame {
    fn new(bins: &[(f64, usize)], bin: f64) -> Frame {
        Frame {
            low: bins[0].0,
            high: bins[bins.len() - 1].0 + bin,
            count: bins.len(),
        }
    }

    fn column(&self, value: f64) -> usize {
        let share = (value - self.low) / (self.high - self.low);
        let column = LEFT as f64 + share * (RIGHT - LEFT) as f64;
        (column.floor().max(0.0) as usize).min(RIGHT - 1)
    }

    // leave a white column between bars wide enough to spare one
    fn bar(&self, position: usize) -> (usize, usize) {
        let edge = |position: usize| LEFT + position * (RIGHT - LEFT) / self.count;
        let (start, end) = (edge(position), edge(position + 1));
        if end - start >= 3 {
            (start, end - 1)
        } else {
            (start, end)
        }
    }

    // whole units, widened to 2, 5, 10 and on until the labels no longer touch
    fn step(&self) -> i64 {
        let per_unit = (RIGHT - LEFT) as f64 / (self.high - self.low);
        let reach = self.low.abs().max(self.high.abs()).ceil() as i64;
        let widest = width(&format!("-{reach}"), 2);
        let mut decade = 1;
        loop {
            for factor in [1, 2, 5] {
                let step = factor * decade;
                if step as f64 * per_unit >= (widest + 12) as f64 {
                    return step;
                }
            }
            decade *= 10;
        }
    }
}

struct Canvas {
    pixels: Vec<u8>,
}

impl Canvas {
    fn new() -> Canvas {
        Canvas {
            pixels: vec![WHITE; WIDTH * HEIGHT],
        }
    }

    fn fill(&mut self, left: usize, right: usize, top: usize, bottom: usize, colour: u8) {
        for row in top..bottom.min(HEIGHT) {
            for column in left..right.min(WIDTH) {
                self.pixels[row * WIDTH + column] = colour;
            }
        }
    }

    fn centred(&mut self, centre: usize, top: usize, text: &str, scale: usize) {
        let left = centre.saturating_sub(width(text, scale) / 2);
        for (position, character) in text.chars().enumerate() {
            let Some(rows) = glyph(character) else {
                continue;
            };
            let origin = left + position * 6 * scale;
            let drop = if DESCENDING.contains(character) { 2 } else { 0 };
            for (row, bits) in rows.iter().enumerate() {
                for column in 0..5 {
                    if bits >> (4 - column) & 1 == 1 {
                        let x = origin + column * scale;
                        let y = top + (row + drop) * scale;
                        self.fill(x, x + scale, y, y + scale, BLACK);
                    }
                }
            }
        }
    }
}

fn height(count: usize, most: usize) -> usize {
    let height = (count as f64 / most as f64 * (AXIS - TOP) as f64).round() as usize;
    if count > 0 {
        height.max(1)
    } else {
        0
    }
}

fn width(text: &str, scale: usize) -> usize {
    (6 * text.chars().count() * scale).saturating_sub(scale)
}

fn printable(text: &str, what: &str) -> Result<(), String> {
    match text.chars().find(|character| glyph(*character).is_none()) {
        Some(character) => Err(format!(
            "the {what} {text:?} holds {character:?}, which the built-in font does not draw"
        )),
        None => Ok(()),
    }
}

fn glyph(character: char) -> Option<[u8; 7]> {
    FONT.iter()
        .find(|(drawn, _)| *drawn == character)
        .map(|(_, rows)| *rows)
}

fn encode(canvas: &Canvas) -> Vec<u8> {
    let stride = 1 + WIDTH;
    let mut raw = Vec::with_capacity(HEIGHT * stride);
    for row in canvas.pixels.chunks(WIDTH) {
        raw.push(0);
        raw.extend_from_slice(row);
    }

    // 8-bit palette indices, no interlace
    let mut header = Vec::with_capacity(13);
    header.extend((WIDTH as u32).to_be_bytes());
    header.extend((HEIGHT as u32).to_be_bytes());
    header.extend([8, 3, 0, 0, 0]);

    let mut png = SIGNATURE.to_vec();
    chunk(&mut png, b"IHDR", &header);
    chunk(&mut png, b"PLTE", &PALETTE.concat());
    chunk(&mut png, b"IDAT", &zlib(&raw, stride));
    chunk(&mut png, b"IEND", &[]);
    png
}

fn chunk(png: &mut Vec<u8>, kind: &[u8; 4], data: &[u8]) {
    png.extend((data.len() as u32).to_be_bytes());
    let start = png.len();
    png.extend(kind);
    png.extend(data);
    let crc = crc32(&png[start..]);
    png.extend(crc.to_be_bytes());
}

fn zlib(raw: &[u8], stride: usize) -> Vec<u8> {
    let mut stream = vec![0x78, 0x01];
    stream.extend(deflate(raw, stride));
    stream.extend(adler32(raw).to_be_bytes());
    stream
}

const WINDOW: usize = 32_768;
const SHORTEST: usize = 3;
const LONGEST: usize = 258;
const HASH_BITS: u32 = 15;
const CHAIN: usize = 64;
const NONE: usize = usize::MAX;
const END_OF_BLOCK: usize = 256;

const LENGTH_BASES: [usize; 29] = [
    3, 4, 5, 6, 7, 8, 9, 10, 11, 13, 15, 17, 19, 23, 27, 31, 35, 43, 51, 59, 67, 83, 99, 115, 131,
    163, 195, 227, 258,
];
const LENGTH_EXTRA: [u32; 29] = [
    0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 2, 2, 2, 2, 3, 3, 3, 3, 4, 4, 4, 4, 5, 5, 5, 5, 0,
];
const DISTANCE_BASES: [usize; 30] = [
    1, 2, 3, 4, 5, 7, 9, 13, 17, 25, 33, 49, 65, 97, 129, 193, 257, 385, 513, 769, 1025, 1537,
    2049, 3073, 4097, 6145, 8193, 12289, 16385, 24577,
];
const DISTANCE_EXTRA: [u32; 30] = [
    0, 0, 0, 0, 1, 1, 2, 2, 3, 3, 4, 4, 5, 5, 6, 6, 7, 7, 8, 8, 9, 9, 10, 10, 11, 11, 12, 12, 13,
    13,
];

// one final block of fixed Huffman codes, matched greedily
fn deflate(raw: &[u8], stride: usize) -> Vec<u8> {
    let mut bits = Bits::default();
    bits.put(1, 1);
    bits.put(1, 2);

    let mut matcher = Matcher::new(raw, stride);
    let mut at = 0;
    while at < raw.len() {
        let (length, distance) = matcher.longest(at);
        let step = if length >= SHORTEST {
            bits.put_match(length, distance);
            length
        } else {
            bits.put_symbol(raw[at] as usize);
            1
        };
        for position in at..at + step {
            matcher.insert(position);
        }
        at += step;
    }

    bits.put_symbol(END_OF_BLOCK);
    bits.finish()
}

struct Matcher<'a> {
    raw: &'a [u8],
    stride: usize,
    head: Vec<usize>,
    previous: Vec<usize>,
}

impl<'a> Matcher<'a> {
    fn new(raw: &'a [u8], stride: usize) -> Matcher<'a> {
        Matcher {
            raw,
            stride,
            head: vec![NONE; 1 << HASH_BITS],
            previous: vec![NONE; WINDOW],
        }
    }

    fn key(&self, position: usize) -> Option<usize> {
        let prefix = self.raw.get(position..position + SHORTEST)?;
        let word = u32::from_le_bytes([prefix[0], prefix[1], prefix[2], 0]);
        Some((word.wrapping_mul(0x9E37_79B1) >> (32 - HASH_BITS)) as usize)
    }

    fn insert(&mut self, position: usize) {
        if let Some(key) = self.key(position) {
            self.previous[position % WINDOW] = self.head[key];
            self.head[key] = position;
        }
    }

    // Try one byte and one row back before the hash chain, because inside a row of bars the
    // chain fills with nearer copies and runs out before it reaches the row above.
    fn longest(&self, at: usize) -> (usize, usize) {
        let mut best = (0, 0);
        for distance in [1, self.stride] {
            best = self.better(at, distance, best);
        }
        let Some(key) = self.key(at) else {
            return best;
        };

        let mut candidate = self.head[key];
        let mut tries = 0;
        while candidate != NONE && at - candidate <= WINDOW && tries < CHAIN && best.0 < LONGEST {
            best = self.better(at, at - candidate, best);
            candidate = self.previous[candidate % WINDOW];
            tries += 1;
        }
        best
    }

    fn better(&self, at: usize, distance: usize, best: (usize, usize)) -> (usize, usize) {
        if distance == 0 || distance > at.min(WINDOW) {
            return best;
        }
        let reach = (self.raw.len() - at).min(LONGEST);
        let length = (0..reach)
            .take_while(|offset| self.raw[at + offset] == self.raw[at + offset - distance])
            .count();
        if length > best.0 {
            (length, distance)
        } else {
            best
        }
    }
}

#[derive(Default)]
struct Bits {
    bytes: Vec<u8>,
    pending: u32,
    count: u32,
}

impl Bits {
    // least significant bit first
    fn put(&mut self, value: u32, width: u32) {
        self.pending |= value << self.count;
        self.count += width;
        while self.count >= 8 {
            self.bytes.push(self.pending as u8);
            self.pending >>= 8;
            self.count -= 8;
        }
    }

    // Huffman codes go most significant bit first
    fn put_code(&mut self, code: u32, width: u32) {
        self.put(code.reverse_bits() >> (32 - width), width);
    }

    fn put_symbol(&mut self, symbol: usize) {
        let symbol = symbol as u32;
        match symbol {
            0..=143 => self.put_code(0x30 + symbol, 8),
            144..=255 => self.put_code(0x190 + symbol - 144, 9),
            256..=279 => self.put_code(symbol - 256, 7),
            _ => self.put_code(0xC0 + symbol - 280, 8),
        }
    }

    fn put_match(&mut self, length: usize, distance: usize) {
        let code = LENGTH_BASES
            .iter()
            .rposition(|base| *base <= length)
            .unwrap();
        self.put_symbol(END_OF_BLOCK + 1 + code);
        self.put((length - LENGTH_BASES[code]) as u32, LENGTH_EXTRA[code]);

        let code = DISTANCE_BASES
            .iter()
            .rposition(|base| *base <= distance)
            .unwrap();
        self.put_code(code as u32, 5);
        self.put(
            (distance - DISTANCE_BASES[code]) as u32,
            DISTANCE_EXTRA[code],
        );
    }

    fn finish(mut self) -> Vec<u8> {
        if self.count > 0 {
            self.bytes.push(self.pending as u8);
        }
        self.bytes
    }
}

const CRC_TABLE: [u32; 256] = crc_table();

const fn crc_table() -> [u32; 256] {
    let mut table = [0; 256];
    let mut entry = 0;
    while entry < 256 {
        let mut value = entry as u32;
        let mut bit = 0;
        while bit < 8 {
            value = if value & 1 == 1 {
                0xEDB8_8320 ^ (value >> 1)
            } else {
                value >> 1
            };
            bit += 1;
        }
        table[entry] = value;
        entry += 1;
    }
    table
}

fn crc32(bytes: &[u8]) -> u32 {
    let mut crc = 0xFFFF_FFFF;
    for byte in bytes {
        crc = CRC_TABLE[((crc ^ *byte as u32) & 0xFF) as usize] ^ (crc >> 8);
    }
    !crc
}

// Take the modulo every 5552 bytes, the longest run whose sums cannot overflow 32 bits.
fn adler32(bytes: &[u8]) -> u32 {
    let mut sum = 1u32;
    let mut sum_of_sums = 0u32;
    for run in bytes.chunks(5552) {
        for byte in run {
            sum += *byte as u32;
            sum_of_sums += sum;
        }
        sum %= 65_521;
        sum_of_sums %= 65_521;
    }
    (sum_of_sums << 16) | sum
}

// 5 x 7 glyphs, one row a byte, the leftmost pixel in bit 4; g, p, q and y start at the
// x-height and hang two rows below the line
#[rustfmt::skip]
const FONT: &[(char, [u8; 7])] = &[
    (' ', [0b00000, 0b00000, 0b00000, 0b00000, 0b00000, 0b00000, 0b00000]),
    ('0', [0b01110, 0b10001, 0b10011, 0b10101, 0b11001, 0b10001, 0b01110]),
    ('1', [0b00100, 0b01100, 0b00100, 0b00100, 0b00100, 0b00100, 0b01110]),
    ('2', [0b01110, 0b10001, 0b00001, 0b00010, 0b00100, 0b01000, 0b11111]),
    ('3', [0b11111, 0b00010, 0b00100, 0b00010, 0b00001, 0b10001, 0b01110]),
    ('4', [0b00010, 0b00110, 0b01010, 0b10010, 0b11111, 0b00010, 0b00010]),
    ('5', [0b11111, 0b10000, 0b11110, 0b00001, 0b00001, 0b10001, 0b01110]),
    ('6', [0b00110, 0b01000, 0b10000, 0b11110, 0b10001, 0b10001, 0b01110]),
    ('7', [0b11111, 0b00001, 0b00010, 0b00100, 0b01000, 0b01000, 0b01000]),
    ('8', [0b01110, 0b10001, 0b10001, 0b01110, 0b10001, 0b10001, 0b01110]),
    ('9', [0b01110, 0b10001, 0b10001, 0b01111, 0b00001, 0b00010, 0b01100]),
    ('A', [0b01110, 0b10001, 0b10001, 0b10001, 0b11111, 0b10001, 0b10001]),
    ('B', [0b11110, 0b10001, 0b10001, 0b11110, 0b10001, 0b10001, 0b11110]),
    ('C', [0b01110, 0b10001, 0b10000, 0b10000, 0b10000, 0b10001, 0b01110]),
    ('D', [0b11100, 0b10010, 0b10001, 0b10001, 0b10001, 0b10010, 0b11100]),
    ('E', [0b11111, 0b10000, 0b10000, 0b11110, 0b10000, 0b10000, 0b11111]),
    ('F', [0b11111, 0b10000, 0b10000, 0b11110, 0b10000, 0b10000, 0b10000]),
    ('G', [0b01110, 0b10001, 0b10000, 0b10111, 0b10001, 0b10001, 0b01111]),
    ('H', [0b10001, 0b10001, 0b10001, 0b11111, 0b10001, 0b10001, 0b10001]),
    ('I', [0b01110, 0b00100, 0b00100, 0b00100, 0b00100, 0b00100, 0b01110]),
    ('J', [0b00111, 0b00010, 0b00010, 0b00010, 0b00010, 0b10010, 0b01100]),
    ('K', [0b10001, 0b10010, 0b10100, 0b11000, 0b10100, 0b10010, 0b10001]),
    ('L', [0b10000, 0b10000, 0b10000, 0b10000, 0b10000, 0b10000, 0b11111]),
    ('M', [0b10001, 0b11011, 0b10101, 0b10101, 0b10001, 0b10001, 0b10001]),
    ('N', [0b10001, 0b10001, 0b11001, 0b10101, 0b10011, 0b10001, 0b10001]),
    ('O', [0b01110, 0b10001, 0b10001, 0b10001, 0b10001, 0b10001, 0b01110]),
    ('P', [0b11110, 0b10001, 0b10001, 0b11110, 0b10000, 0b10000, 0b10000]),
    ('Q', [0b01110, 0b10001, 0b10001, 0b10001, 0b10101, 0b10010, 0b01101]),
    ('R', [0b11110, 0b10001, 0b10001, 0b11110, 0b10100, 0b10010, 0b10001]),
    ('S', [0b01111, 0b10000, 0b10000, 0b01110, 0b00001, 0b00001, 0b11110]),
    ('T', [0b11111, 0b00100, 0b00100, 0b00100, 0b00100, 0b00100, 0b00100]),
    ('U', [0b10001, 0b10001, 0b10001, 0b10001, 0b10001, 0b10001, 0b01110]),
    ('V', [0b10001, 0b10001, 0b10001, 0b10001, 0b10001, 0b01010, 0b00100]),
    ('W', [0b10001, 0b10001, 0b10001, 0b10101, 0b10101, 0b10101, 0b01010]),
    ('X', [0b10001, 0b10001, 0b01010, 0b00100, 0b01010, 0b10001, 0b10001]),
    ('Y', [0b10001, 0b10001, 0b10001, 0b01010, 0b00100, 0b00100, 0b00100]),
    ('Z', [0b11111, 0b00001, 0b00010, 0b00100, 0b01000, 0b10000, 0b11111]),
    ('a', [0b00000, 0b00000, 0b01110, 0b00001, 0b01111, 0b10001, 0b01111]),
    ('b', [0b10000, 0b10000, 0b10110, 0b11001, 0b10001, 0b10001, 0b11110]),
    ('c', [0b00000, 0b00000, 0b01110, 0b10000, 0b10000, 0b10001, 0b01110]),
    ('d', [0b00001, 0b00001, 0b01101, 0b10011, 0b10001, 0b10001, 0b01111]),
    ('e', [0b00000, 0b00000, 0b01110, 0b10001, 0b11111, 0b10000, 0b01110]),
    ('f', [0b00110, 0b01001, 0b01000, 0b11100, 0b01000, 0b01000, 0b01000]),
    ('g', [0b01111, 0b10001, 0b10001, 0b10001, 0b01111, 0b00001, 0b01110]),
    ('h', [0b10000, 0b10000, 0b10110, 0b11001, 0b10001, 0b10001, 0b10001]),
    ('i', [0b00100, 0b00000, 0b01100, 0b00100, 0b00100, 0b00100, 0b01110]),
    ('j', [0b00010, 0b00000, 0b00110, 0b00010, 0b00010, 0b10010, 0b01100]),
    ('k', [0b10000, 0b10000, 0b10010, 0b10100, 0b11000, 0b10100, 0b10010]),
    ('l', [0b01100, 0b00100, 0b00100, 0b00100, 0b00100, 0b00100, 0b01110]),
    ('m', [0b00000, 0b00000, 0b11010, 0b10101, 0b10101, 0b10001, 0b10001]),
    ('n', [0b00000, 0b00000, 0b10110, 0b11001, 0b10001, 0b10001, 0b10001]),
    ('o', [0b00000, 0b00000, 0b01110, 0b10001, 0b10001, 0b10001, 0b01110]),
    ('p', [0b11110, 0b10001, 0b10001, 0b10001, 0b11110, 0b10000, 0b10000]),
    ('q', [0b01111, 0b10001, 0b10001, 0b10001, 0b01111, 0b00001, 0b00001]),
    ('r', [0b00000, 0b00000, 0b10110, 0b11001, 0b10000, 0b10000, 0b10000]),
    ('s', [0b00000, 0b00000, 0b01110, 0b10000, 0b01110, 0b00001, 0b11110]),
    ('t', [0b01000, 0b01000, 0b11100, 0b01000, 0b01000, 0b01001, 0b00110]),
    ('u', [0b00000, 0b00000, 0b10001, 0b10001, 0b10001, 0b10011, 0b01101]),
    ('v', [0b00000, 0b00000, 0b10001, 0b10001, 0b10001, 0b01010, 0b00100]),
    ('w', [0b00000, 0b00000, 0b10001, 0b10001, 0b10101, 0b10101, 0b01010]),
    ('x', [0b00000, 0b00000, 0b10001, 0b01010, 0b00100, 0b01010, 0b10001]),
    ('y', [0b10001, 0b10001, 0b10001, 0b10001, 0b01111, 0b00001, 0b01110]),
    ('z', [0b00000, 0b00000, 0b11111, 0b00010, 0b00100, 0b01000, 0b11111]),
    ('-', [0b00000, 0b00000, 0b00000, 0b11111, 0b00000, 0b00000, 0b00000]),
    ('+', [0b00000, 0b00100, 0b00100, 0b11111, 0b00100, 0b00100, 0b00000]),
    ('.', [0b00000, 0b00000, 0b00000, 0b00000, 0b00000, 0b01100, 0b01100]),
    (',', [0b00000, 0b00000, 0b00000, 0b00000, 0b01100, 0b00100, 0b01000]),
    (':', [0b00000, 0b01100, 0b01100, 0b00000, 0b01100, 0b01100, 0b00000]),
    ('/', [0b00000, 0b00001, 0b00010, 0b00100, 0b01000, 0b10000, 0b00000]),
    ('(', [0b00010, 0b00100, 0b01000, 0b01000, 0b01000, 0b00100, 0b00010]),
    (')', [0b01000, 0b00100, 0b00010, 0b00010, 0b00010, 0b00100, 0b01000]),
    ('_', [0b00000, 0b00000, 0b00000, 0b00000, 0b00000, 0b00000, 0b11111]),
    ('%', [0b11000, 0b11001, 0b00010, 0b00100, 0b01000, 0b10011, 0b00011]),
    ('=', [0b00000, 0b00000, 0b11111, 0b00000, 0b11111, 0b00000, 0b00000]),
];

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> Histogram {
        Histogram {
            title: "sg13g2_inv_1 A to Y: table less direct".to_string(),
            values: vec![-0.6, -0.1, 0.1, 0.1, 0.2, 1.3, -2.7, 0.4],
            bin: 0.25,
            bound: 2.0,
            unit: "error (ps)".to_string(),
        }
    }

    // bit by bit, apart from the table the encoder uses
    fn crc_by_bits(bytes: &[u8]) -> u32 {
        let mut crc = 0xFFFF_FFFFu32;
        for byte in bytes {
            crc ^= *byte as u32;
            for _ in 0..8 {
                let mask = (crc & 1).wrapping_neg();
                crc = (crc >> 1) ^ (0xEDB8_8320 & mask);
            }
        }
        !crc
    }

    fn adler_by_bytes(bytes: &[u8]) -> u32 {
        let (mut sum, mut sum_of_sums) = (1u32, 0u32);
        for byte in bytes {
            sum = (sum + *byte as u32) % 65_521;
            sum_of_sums = (sum_of_sums + sum) % 65_521;
        }
        (sum_of_sums << 16) | sum
    }

    fn word(bytes: &[u8]) -> u32 {
        u32::from_be_bytes(bytes[..4].try_into().unwrap())
    }

    // chunks of the file as kind and data, each CRC checked on the way
    fn chunks(png: &[u8]) -> Vec<([u8; 4], Vec<u8>)> {
        assert_eq!(png[..8], SIGNATURE);
        let mut chunks = Vec::new();
        let mut at = 8;
        while at < png.len() {
            let length = word(&png[at..]) as usize;
            let body = &png[at + 4..at + 8 + length];
            assert_eq!(word(&png[at + 8 + length..]), crc_by_bits(body));
            chunks.push((body[..4].try_into().unwrap(), body[4..].to_vec()));
            at += 12 + length;
        }
        assert_eq!(at, png.len());
        chunks
    }

    // bases and extra bits by the rule of RFC 1951 3.2.5, apart from the encoder's tables
    fn length_table() -> Vec<(usize, usize)> {
        let mut table = Vec::new();
        let mut base = 3;
        for code in 0..28 {
            let extra = if code < 8 { 0 } else { code / 4 - 1 };
            table.push((base, extra));
            base += 1 << extra;
        }
        table.push((258, 0));
        table
    }

    fn distance_table() -> Vec<(usize, usize)> {
        let mut table = Vec::new();
        let mut base = 1;
        for code in 0..30 {
            let extra = if code < 4 { 0 } else { code / 2 - 1 };
            table.push((base, extra));
            base += 1 << extra;
        }
        table
    }

    struct Reader<'a> {
        bytes: &'a [u8],
        at: usize,
    }

    impl Reader<'_> {
        fn bit(&mut self) -> usize {
            let bit = self.bytes[self.at / 8] >> (self.at % 8) & 1;
            self.at += 1;
            bit as usize
        }

        // least significant bit first
        fn bits(&mut self, width: usize) -> usize {
            (0..width).map(|shift| self.bit() << shift).sum()
        }

        // most significant bit first
        fn code(&mut self, width: usize) -> usize {
            (0..width).fold(0, |code, _| code << 1 | self.bit())
        }

        // fixed literal and length codes of RFC 1951 3.2.6
        fn symbol(&mut self) -> usize {
            let code = self.code(7);
            if code < 24 {
                return 256 + code;
            }
            let code = code << 1 | self.bit();
            match code {
                0x30..=0xBF => code - 0x30,
                0xC0..=0xC5 => 280 + code - 0xC0,
                0xC6..=0xC7 => panic!("literal or length code {code:#x} is reserved"),
                _ => 144 + (code << 1 | self.bit()) - 0x190,
            }
        }
    }

    fn inflate(stream: &[u8]) -> Vec<u8> {
        assert_eq!(stream[..2], [0x78, 0x01]);
        assert_eq!(u16::from_be_bytes([stream[0], stream[1]]) % 31, 0);
        let lengths = length_table();
        let distances = distance_table();
        let mut reader = Reader {
            bytes: &stream[2..],
            at: 0,
        };
        let mut raw = Vec::new();
        loop {
            let last = reader.bits(1) == 1;
            assert_eq!(reader.bits(2), 1, "block type is not fixed Huffman");
            loop {
                let symbol = reader.symbol();
                if symbol < 256 {
                    raw.push(symbol as u8);
                    continue;
                }
                if symbol == 256 {
                    break;
                }
                let (base, extra) = lengths[symbol - 257];
                let length = base + reader.bits(extra);
                let code = reader.code(5);
                assert!(code < 30, "distance code {code} is reserved");
                let (base, extra) = distances[code];
                let distance = base + reader.bits(extra);
                assert!(
                    distance <= raw.len().min(32_768),
                    "distance {distance} too far"
                );
                for _ in 0..length {
                    raw.push(raw[raw.len() - distance]);
                }
            }
            if last {
                break;
            }
        }

        let end = 2 + reader.at.div_ceil(8);
        assert_eq!(stream.len(), end + 4);
        assert_eq!(word(&stream[end..]), adler_by_bytes(&raw));
        raw
    }

    #[test]
    fn check_values_of_the_sums() {
        assert_eq!(crc32(b"123456789"), 0xCBF4_3926);
        assert_eq!(crc_by_bits(b"123456789"), 0xCBF4_3926);
        assert_eq!(adler32(b"Wikipedia"), 0x11E6_0398);
        let long: Vec<u8> = (0..20_000).map(|position| (position * 7) as u8).collect();
        assert_eq!(adler32(&long), adler_by_bytes(&long));
    }

    #[test]
    fn bins_by_hand() {
        // -0.25 and 0.25 sit on edges and belong to the bins that start there
        let values = [-0.6, -0.25, 0.0, 0.1, 0.25, 0.3, 1.9];
        let bins = bins(&values, 0.25, 2.0).unwrap();
        assert_eq!(bins.len(), 17);
        assert_eq!(bins[0].0, -2.0);
        assert_eq!(bins[16].0, 2.0);
        let count = |edge: f64| bins.iter().find(|(low, _)| *low == edge).unwrap().1;
        assert_eq!(count(-0.75), 1);
        assert_eq!(count(-0.5), 0);
        assert_eq!(count(-0.25), 1);
        assert_eq!(count(0.0), 2);
        assert_eq!(count(0.25), 2);
        assert_eq!(count(1.75), 1);
        assert_eq!(bins.iter().map(|(_, count)| count).sum::<usize>(), 7);
        for (position, (low, _)) in bins.iter().enumerate() {
            assert_eq!(*low, (position as f64 - 8.0) * 0.25);
        }
    }

    #[test]
    fn bins_reach_values_past_the_bound() {
        let bins = bins(&[-3.1, 2.6, 0.0], 0.5, 2.0).unwrap();
        assert_eq!(bins[0], (-3.5, 1));
        assert_eq!(bins[bins.len() - 1], (2.5, 1));
        assert_eq!(bins.iter().map(|(_, count)| count).sum::<usize>(), 3);

        let inside = super::bins(&[0.1], 0.5, 2.0).unwrap();
        assert!(inside[0].0 <= -2.0);
        assert!(inside[inside.len() - 1].0 + 0.5 > 2.0);
    }

    #[test]
    fn bins_place_edges_against_rounding() {
        // 0.3 / 0.1 rounds to just below 3, and 3 x 0.1 to just above 0.3
        let values = [0.3, 3.0 * 0.1, 0.7, 7.0 * 0.1];
        let bins = bins(&values, 0.1, 1.0).unwrap();
        let edges: Vec<f64> = bins.iter().map(|(low, _)| *low).collect();
        for (position, (low, count)) in bins.iter().enumerate() {
            let high = edges.get(position + 1).copied().unwrap_or(f64::INFINITY);
            let inside = values
                .iter()
                .filter(|value| *low <= **value && **value < high)
                .count();
            assert_eq!(*count, inside, "bin from {low}");
        }
        assert!(edges.contains(&(3.0 * 0.1)));
    }

    #[test]
    fn tallest_bar_in_both_orders() {
        assert_eq!(tallest(&[(0.0, 2), (0.25, 5)]).unwrap(), 1);
        assert_eq!(tallest(&[(0.0, 5), (0.25, 2)]).unwrap(), 0);
        assert_eq!(tallest(&[(0.0, 1), (0.25, 3), (0.5, 3)]).unwrap(), 1);
        assert!(tallest(&[]).is_err());
    }

    #[test]
    fn png_decodes_to_the_drawing() {
        let histogram = sample();
        let png = draw(&histogram).unwrap();
        let chunks = chunks(&png);
        let kinds: Vec<&[u8; 4]> = chunks.iter().map(|(kind, _)| kind).collect();
        assert_eq!(kinds, [b"IHDR", b"PLTE", b"IDAT", b"IEND"]);
        assert!(png.len() < 6_000, "{} bytes", png.len());

        let header = &chunks[0].1;
        assert_eq!(word(&header[0..]), 640);
        assert_eq!(word(&header[4..]), 400);
        assert_eq!(header[8..], [8, 3, 0, 0, 0]);

        let palette = &chunks[1].1;
        assert_eq!(palette.len() % 3, 0);
        let colours = palette.len() / 3;

        let stream: Vec<u8> = chunks
            .iter()
            .filter(|(kind, _)| kind == b"IDAT")
            .flat_map(|(_, data)| data.clone())
            .collect();
        let raw = inflate(&stream);
        let stride = 1 + 640;
        assert_eq!(raw.len(), 400 * stride);
        assert!(raw.chunks(stride).all(|row| row[0] == 0));
        assert!(raw
            .chunks(stride)
            .all(|row| row[1..].iter().all(|index| (*index as usize) < colours)));
        let pixel = |x: usize, y: usize| {
            let index = raw[y * stride + 1 + x] as usize;
            palette[3 * index..][..3].to_vec()
        };
        let (white, grey, black, red) = ([255; 3], [160; 3], [0; 3], [255, 0, 0]);

        let bins = bins(&histogram.values, histogram.bin, histogram.bound).unwrap();
        let frame = Frame::new(&bins, histogram.bin);
        let tallest = tallest(&bins).unwrap();
        assert_eq!(bins[tallest], (0.0, 3));
        let (start, end) = frame.bar(tallest);
        assert_eq!(pixel((start + end) / 2, AXIS - 5), grey);
        assert_eq!(pixel((start + end) / 2, TOP), grey);
        assert_eq!(pixel((start + end) / 2, TOP - 1), white);
        assert_eq!(pixel(frame.column(-1.4), TOP + 10), white);
        assert_eq!(pixel(frame.column(-2.0), (TOP + AXIS) / 2), red);
        assert_eq!(pixel(frame.column(2.0), (TOP + AXIS) / 2), red);
        assert_eq!(pixel(frame.column(-1.4), AXIS), black);
    }

    #[test]
    fn compressor_round_trips() {
        let mut state = 12_345u32;
        let noise: Vec<u8> = (0..40_000)
            .map(|_| {
                state = state.wrapping_mul(1_103_515_245).wrapping_add(12_345);
                (state >> 16) as u8
            })
            .collect();
        // the second copy sits exactly one window back from the first
        let twice = [&noise[..32_768], &noise[..32_768]].concat();
        let period: Vec<u8> = (0..10_000)
            .map(|position| [5, 200, 7][position % 3])
            .collect();
        let inputs = [
            Vec::new(),
            vec![42],
            vec![0; 70_000],
            period,
            noise.clone(),
            twice.clone(),
        ];
        for input in &inputs {
            for stride in [1, 3, 641] {
                assert_eq!(
                    inflate(&zlib(input, stride)),
                    *input,
                    "{} bytes",
                    input.len()
                );
            }
        }

        assert!(zlib(&inputs[2], 1).len() < 500);
        assert!(zlib(&inputs[3], 1).len() < 100);
        assert!(zlib(&noise, 1).len() < noise.len() * 9 / 8 + 16);
        assert!(zlib(&twice, 1).len() < zlib(&noise[..32_768], 1).len() + 1_000);
    }

    #[test]
    fn ticks_at_whole_units() {
        let bins = bins(&[-3.1, 2.9], 0.25, 2.0).unwrap();
        assert_eq!(Frame::new(&bins, 0.25).step(), 1);
        let wide = super::bins(&[-300.0, 300.0], 5.0, 2.0).unwrap();
        assert!(Frame::new(&wide, 5.0).step() >= 50);
    }

    #[test]
    fn bad_input_fails() {
        let failing = |change: &dyn Fn(&mut Histogram)| {
            let mut histogram = sample();
            change(&mut histogram);
            draw(&histogram).unwrap_err()
        };
        assert!(failing(&|histogram| histogram.values.clear()).contains("no values"));
        assert!(failing(&|histogram| histogram.values[2] = f64::NAN).contains("NaN"));
        assert!(failing(&|histogram| histogram.values[0] = f64::INFINITY).contains("finite"));
        assert!(failing(&|histogram| histogram.bin = 0.0).contains("bin width"));
        assert!(failing(&|histogram| histogram.bin = -0.25).contains("bin width"));
        assert!(failing(&|histogram| histogram.bound = 0.0).contains("bound"));
        assert!(failing(&|histogram| histogram.bound = f64::NAN).contains("bound"));
        assert!(failing(&|histogram| histogram.bin = 1e-4).contains("pixel columns"));
        assert!(failing(&|histogram| histogram.title.push('#')).contains("'#'"));
    }
}
