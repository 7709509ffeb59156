// ----------------------------------------------------------------------------
// closed_pipe.rs    Commands whose standard output is closed
// ----------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::{Command, Output, Stdio};

// A build folder with holding results of sg13g2_nand3_1 at hot-slow.
fn build() -> PathBuf {
    let dir = std::env::temp_dir().join(format!("ovnix-closed-pipe-{}", std::process::id()));
    std::fs::create_dir_all(dir.join("hold/hot-slow")).unwrap();
    std::fs::write(dir.join("hold/hot-slow/holding.csv"), "\
preset,cell,output,state,level,r002_kohm,r010_kohm,r020_kohm,r035_kohm,cout_ff
hot-slow,sg13g2_nand3_1,Y,A=1 B=1 C=1,low,4.586,5.0,6.0,7.8,4.623
hot-slow,sg13g2_nand3_1,Y,A=0 B=1 C=1,high,2.548,2.7,3.2,4.3,3.988
hot-slow,sg13g2_nand3_1,Y,A=0 B=0 C=0,high,0.849,0.9,1.0,1.4,4.558
").unwrap();
    dir
}

// The command with its standard output on a pipe whose reader is closed
// before it starts.
fn closed(args: &[&str]) -> Output {
    let (reader, writer) = std::io::pipe().unwrap();
    drop(reader);
    Command::new(env!("CARGO_BIN_EXE_ovnix")).arg("--build").arg(build()).args(args)
        .stdout(writer).stderr(Stdio::piped()).output().unwrap()
}

#[test]
fn closed_output_is_a_plain_error() {
    for args in [
        &["solve", "--own", "tests/cases/decks/ladder.sp"][..],
        &["lookup", "--cell", "sg13g2_nand3_1", "--cc", "50fF", "--slew", "450ps", "--cg", "2fF"][..],
        &["glitch", "--spef", "tests/cases/bus3.spef", "--victim", "n7", "--aggr-slew", "40ps"][..],
        &["glitch", "--spef", "tests/cases/bus3.spef", "--aggr-slew", "40ps"][..],
    ] {
        let out = closed(args);
        let stderr = String::from_utf8_lossy(&out.stderr);
        assert_eq!(out.status.code(), Some(1), "{args:?}: {stderr}");
        assert!(stderr.contains("ovnix: error: standard output:") && !stderr.contains("panicked"), "{args:?}: {stderr}");
    }
}
