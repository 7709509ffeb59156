// ----------------------------------------------------------------------------
// console.rs    Standard output of every command
// ----------------------------------------------------------------------------

use std::io::Write;

// Text on standard output. print! panics on a closed pipe or a full disk,
// so every command writes through here and gets the failure as an error.
pub fn out(text: &str) -> Result<(), String> {
    let mut stdout = std::io::stdout().lock();
    write_to(&mut stdout, text)
}

// One line on standard output.
pub fn line(text: &str) -> Result<(), String> {
    out(&format!("{}\n", text))
}

pub fn write_to(w: &mut dyn Write, text: &str) -> Result<(), String> {
    w.write_all(text.as_bytes()).and_then(|_| w.flush()).map_err(|e| format!("standard output: {}", e))
}

#[cfg(test)]
mod tests {
    use super::*;

    // A writer that takes a few bytes, then fails as a full disk does.
    struct Full(usize);

    impl Write for Full {
        fn write(&mut self, buf: &[u8]) -> std::io::Result<usize> {
            if self.0 == 0 { return Err(std::io::Error::from_raw_os_error(28)); }
            let n = buf.len().min(self.0);
            self.0 -= n;
            Ok(n)
        }
        fn flush(&mut self) -> std::io::Result<()> { Ok(()) }
    }

    #[test]
    fn full_disk_is_an_error() {
        assert!(write_to(&mut Full(10), "0123456789").is_ok());
        let e = write_to(&mut Full(4), "0123456789").unwrap_err();
        assert!(e.starts_with("standard output:"), "{e}");
    }
}
