// ----------------------------------------------------------------------------
// main.rs    Ovnix command line
// ----------------------------------------------------------------------------

mod cells;
mod hold;
mod kit;
mod liberty;
mod nldm;
mod preset;
mod progress;
mod spice;
mod units;
mod verify;

use std::path::PathBuf;

use clap::{Parser, Subcommand};

use cells::CellSpec;
use kit::Kit;
use preset::Preset;

#[derive(Parser)]
#[command(name = "ovnix", version, about = "Crosstalk glitch and delta-delay predictor for IHP SG13G2 standard cells")]
struct Cli {
    /// Process kit; only ihp-sg13g2 is served
    #[arg(long, global = true, default_value = kit::KIT)]
    pdk: String,

    /// Preset or comma list of presets: hot-slow, typical, cold-fast
    #[arg(long = "use", global = true, default_value = preset::DEFAULT_PRESET)]
    use_: String,

    /// Replace one cell's netlist, as CELL=FILE (repeatable)
    #[arg(long, global = true)]
    netlist: Vec<String>,

    /// Folder for results and run folders
    #[arg(long, global = true, default_value = "build")]
    build: PathBuf,

    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Holding resistance and DC current curves of every quiet state
    Hold {
        /// Comma list of cells
        #[arg(long, default_value = "sg13g2_a21oi_1,sg13g2_nand3_1,sg13g2_mux2_1,sg13g2_xnor2_1,sg13g2_ebufn_2,sg13g2_buf_8")]
        cells: String,
    },
    /// NLDM delay and slew tables, pin capacitance and Liberty fragments
    Char {
        /// Comma list of cells
        #[arg(long, default_value = "sg13g2_nand3_1")]
        cells: String,
    },
    /// Merge the committed Liberty fragments of a preset into one library
    Lib {
        /// Folder of committed fragments
        #[arg(long, default_value = "lib")]
        fragments: PathBuf,
        /// Folder of fragments just rebuilt, taken before committed ones of the same name
        #[arg(long)]
        fresh: Option<PathBuf>,
    },
    /// Play models back in ngspice against the netlist that sign-off supplies
    Verify {
        #[command(subcommand)]
        what: VerifyCommand,
    },
}

#[derive(Subcommand)]
enum VerifyCommand {
    /// Holding model playback and holding resistance against fresh runs
    Hold {
        /// The cell whose netlist sign-off supplies
        #[arg(long)]
        cell: String,
        /// Written Liberty, for steady_state_resistance (default: the merged library of the preset)
        #[arg(long)]
        liberty: Option<PathBuf>,
    },
}

pub struct Context {
    pub kit:     Kit,
    pub presets: Vec<Preset>,
    pub build:   PathBuf,
}

fn context(cli: &Cli) -> Result<Context, String> {
    let mut kit = Kit::open(&cli.pdk)?;
    for spec in &cli.netlist {
        kit.add_override(spec)?;
    }
    let presets = Preset::list(&cli.use_)?;
    Ok(Context { kit, presets, build: cli.build.clone() })
}

fn run(cli: Cli) -> Result<(), String> {
    match &cli.command {
        Command::Hold { cells } => {
            let ctx = context(&cli)?;
            hold::run(&ctx, &CellSpec::list(cells)?)
        }
        Command::Char { cells } => {
            let ctx = context(&cli)?;
            nldm::run(&ctx, &CellSpec::list(cells)?)
        }
        Command::Lib { fragments, fresh } => {
            let ctx = context(&cli)?;
            nldm::merge(&ctx, fragments, fresh.as_deref())
        }
        Command::Verify { what: VerifyCommand::Hold { cell, liberty } } => {
            let ctx = context(&cli)?;
            verify::hold::run(&ctx, &CellSpec::by_name(cell)?, liberty.as_deref())
        }
    }
}

fn main() {
    let cli = Cli::parse();
    if let Err(e) = run(cli) {
        eprintln!("ovnix: error: {}", e);
        std::process::exit(1);
    }
}
