// ----------------------------------------------------------------------------
// main.rs    Ovnix command line
// ----------------------------------------------------------------------------

mod cells;
mod console;
mod context;
mod factor;
mod files;
mod coverage;
mod hold;
mod kit;
mod liberty;
mod network;
mod nldm;
mod noise;
mod predict;
mod preset;
mod progress;
mod solve;
mod spef;
mod spice;
mod units;
mod verify;

use std::path::PathBuf;

use clap::{Parser, Subcommand};

use cells::CellSpec;
use context::Context;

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

    /// Worker threads, at least 1 (default: RAYON_NUM_THREADS, or every core)
    #[arg(long, global = true)]
    jobs: Option<usize>,

    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Holding resistance and DC current curves of every quiet state
    Hold {
        /// Comma list of cells, or kit for every kit cell with an output
        #[arg(long, default_value = cells::LIBRARY)]
        cells: String,
    },
    /// NLDM delay and slew tables, pin capacitance and Liberty fragments
    Char {
        /// Comma list of cells
        #[arg(long, default_value = "sg13g2_nand3_1")]
        cells: String,
    },
    /// Pin capacitance of every input pin of kit cells outside the library
    Pincap {
        /// Comma list of cells, or kit for every kit cell with an input outside the library
        #[arg(long, default_value = cells::KIT_CELLS)]
        cells: String,
        /// Folder of committed files: every rebuilt value must lie within 0.5 % of its kit.pincap.csv
        #[arg(long)]
        against: Option<PathBuf>,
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
    /// Glitch bound, moment estimates and waveform at every victim node, or the worst node of every coupled net
    Glitch {
        /// SPEF of the victim and its aggressors, or of the whole design
        #[arg(long)]
        spef: PathBuf,
        /// Victim net (default: every net with a coupling capacitance)
        #[arg(long)]
        victim: Option<String>,
        /// Victim driver as CELL:PIN (default: the *D cell of its driving connection)
        #[arg(long, requires = "victim")]
        driver: Option<String>,
        /// Aggressor slew between the kit's slew thresholds, 1 ps to 100 ns, with unit: 40ps, 0.04ns
        #[arg(long)]
        aggr_slew: String,
        /// Quiet input state of the victim driver, as A=1 B=1 C=1 (default: the weakest at each level)
        #[arg(long, requires = "victim")]
        state: Option<String>,
        /// Driver of aggressors without a *D cell as CELL:PIN, or ideal for ideal ramps at every aggressor
        #[arg(long)]
        aggr_driver: Option<String>,
        /// Cell behind every input port without a *D cell, as CELL:PIN
        #[arg(long)]
        port_driver: Option<String>,
        /// Load of output ports without *L, 0.001 fF to 100 pF, with unit: 5fF, 0.005pF
        #[arg(long)]
        port_load: Option<String>,
        /// Write the linear network as an ngspice deck, FILE with the level before its extension when two levels run
        #[arg(long, requires = "victim")]
        write_deck: Option<PathBuf>,
    },
    /// Glitch tables of every driven quiet state, fitted and judged at their unseen points
    Predict {
        /// Comma list of cells
        #[arg(long, default_value = cells::LIBRARY)]
        cells: String,
        /// Unseen points that judge each table
        #[arg(long, default_value = predict::unseen::UNSEEN)]
        unseen: PathBuf,
        /// Folder for the tables, their histograms and reports (default: predict under --build)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Glitch peak of a cell's committed tables at one point
    Lookup {
        /// The victim driver
        #[arg(long)]
        cell: String,
        /// Coupling capacitance with unit: 10fF, 0.01pF
        #[arg(long)]
        cc: String,
        /// Aggressor slew between the kit's slew thresholds, with unit: 40ps, 0.04ns
        #[arg(long)]
        slew: String,
        /// Victim ground capacitance with unit: 20fF, 0.02pF
        #[arg(long)]
        cg: String,
        /// Quiet input state, as A=1 B=1 C=1 (default: every state)
        #[arg(long)]
        state: Option<String>,
        /// Folder of committed tables
        #[arg(long, default_value = verify::predict::MODELS)]
        models: PathBuf,
    },
    /// Checks of committed glitch tables
    Check {
        #[command(subcommand)]
        what: CheckCommand,
    },
    /// Own backward-Euler solver, then the same deck in ngspice, peak by peak
    Solve {
        /// Linear deck: R, C, V with DC, PULSE or PWL, and .tran
        deck: PathBuf,
        /// Own solver only, without ngspice
        #[arg(long)]
        own: bool,
    },
    /// Coverage datasheet from sign-off's report and verify output
    Coverage {
        /// Sign-off report, in build/signoff/NAME/ of the project
        #[arg(long, default_value = "build/signoff/ovnix/report.json")]
        report: PathBuf,
        /// Datasheet to write
        #[arg(long, default_value = "doc/coverage.md")]
        out: PathBuf,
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
        /// The cell whose netlist sign-off supplies, as CELL:PIN for a cell of two outputs
        #[arg(long)]
        cell: String,
        /// Written Liberty, for steady_state_resistance (default: the merged library of the preset)
        #[arg(long)]
        liberty: Option<PathBuf>,
    },
    /// Devgan bound against transistor-level runs of bus3 and the OpenRCX fixture
    Glitch,
    /// Committed glitch tables of a cell against transistor runs at their unseen points
    Predict {
        /// The cell whose netlist sign-off supplies
        #[arg(long)]
        cell: String,
        /// Folder of committed tables
        #[arg(long, default_value = verify::predict::MODELS)]
        models: PathBuf,
    },
    /// Own solver against ngspice on every deck of a folder
    Solve {
        /// Folder of linear decks
        #[arg(long, default_value = verify::solve::DECKS)]
        decks: PathBuf,
    },
}

#[derive(Subcommand)]
enum CheckCommand {
    /// Rebuilt glitch tables against the committed ones, within 0.5 % or 0.5 mV
    Tables {
        /// Comma list of cells
        #[arg(long)]
        cells: String,
        /// Folder of committed tables
        #[arg(long, default_value = "models")]
        committed: PathBuf,
        /// Folder of rebuilt tables
        #[arg(long, default_value = "build/predict")]
        built: PathBuf,
    },
    /// Every committed glitch table has a verify predict bench in the sign-off configuration
    Benches {
        /// Sign-off configuration
        #[arg(long, default_value = "signoff/ovnix.toml")]
        config: PathBuf,
        /// Folder of committed tables
        #[arg(long, default_value = "models")]
        models: PathBuf,
    },
    /// Design-wide glitch analyses every coupled net of a SPEF, or the pending list names it
    Nets {
        /// SPEF of the whole design
        #[arg(long)]
        spef: PathBuf,
        /// Aggressor slew, 1 ps to 100 ns, with unit: 40ps, 0.04ns
        #[arg(long)]
        aggr_slew: String,
        /// Cell behind every input port without a *D cell, as CELL:PIN
        #[arg(long)]
        port_driver: Option<String>,
        /// Load of output ports without *L, 0.001 fF to 100 pF, with unit: 5fF, 0.005pF
        #[arg(long)]
        port_load: Option<String>,
        /// The pending list
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
}

fn context(cli: &Cli) -> Result<Context, String> {
    Context::open(&cli.pdk, &cli.netlist, &cli.use_, &cli.build)
}

fn run(cli: Cli) -> Result<(), String> {
    match &cli.command {
        Command::Hold { cells } => {
            let ctx = context(&cli)?;
            hold::run(&ctx, cells)
        }
        Command::Char { cells } => {
            let ctx = context(&cli)?;
            nldm::run(&ctx, &CellSpec::list(cells)?)
        }
        Command::Pincap { cells, against } => {
            let ctx = context(&cli)?;
            nldm::pincap::run(&ctx, cells, against.as_deref())
        }
        Command::Lib { fragments, fresh } => {
            let ctx = context(&cli)?;
            nldm::merge(&ctx, fragments, fresh.as_deref())
        }
        Command::Glitch { spef, victim: None, aggr_slew, aggr_driver, port_driver, port_load, .. } => {
            let ctx = context(&cli)?;
            let request = noise::design::Request {
                spef: spef.clone(), aggr_slew: aggr_slew.clone(), aggr_driver: aggr_driver.clone(),
                port_driver: port_driver.clone(), port_load: port_load.clone(),
            };
            noise::design::run(&ctx, &request)
        }
        Command::Glitch { spef, victim: Some(victim), driver, aggr_slew, state, aggr_driver, port_driver, port_load, write_deck } => {
            let ctx = context(&cli)?;
            let request = noise::glitch::Request {
                spef: spef.clone(), victim: victim.clone(), driver: driver.clone(), aggr_slew: aggr_slew.clone(),
                state: state.clone(), aggr_driver: aggr_driver.clone(), port_driver: port_driver.clone(),
                port_load: port_load.clone(), write_deck: write_deck.clone(),
            };
            noise::glitch::run(&ctx, &request)
        }
        Command::Coverage { report, out } => coverage::run(report, out),
        Command::Solve { deck, own } => solve::run(&cli.build, deck, *own),
        Command::Verify { what: VerifyCommand::Solve { decks } } => verify::solve::run(&cli.build, decks),
        Command::Verify { what: VerifyCommand::Glitch } => {
            let ctx = context(&cli)?;
            verify::glitch::run(&ctx)
        }
        Command::Predict { cells, unseen, out } => {
            let ctx = context(&cli)?;
            let out = out.clone().unwrap_or_else(|| predict::out_dir(&cli.build));
            predict::run(&ctx, &CellSpec::list(cells)?, unseen, &out)
        }
        Command::Lookup { cell, cc, slew, cg, state, models } => {
            let ctx = context(&cli)?;
            let point = predict::canon::Point {
                cc_ff:   noise::glitch::parse_cap_ff(cc)?,
                slew_ps: noise::glitch::parse_time_ps(slew)?,
                cg_ff:   noise::glitch::parse_cap_ff(cg)?,
            };
            predict::lookup(&ctx, &CellSpec::by_name(cell)?, models, point, state.as_deref())
        }
        Command::Check { what: CheckCommand::Tables { cells, committed, built } } => {
            let ctx = context(&cli)?;
            predict::check::run_tables(&ctx, &CellSpec::list(cells)?, committed, built)
        }
        Command::Check { what: CheckCommand::Benches { config, models } } => predict::check::run_benches(config, models),
        Command::Check { what: CheckCommand::Nets { spef, aggr_slew, port_driver, port_load, pending } } => {
            let ctx = context(&cli)?;
            let request = noise::design::Request {
                spef: spef.clone(), aggr_slew: aggr_slew.clone(), aggr_driver: None,
                port_driver: port_driver.clone(), port_load: port_load.clone(),
            };
            noise::design::check(&ctx, &request, pending)
        }
        Command::Verify { what: VerifyCommand::Predict { cell, models } } => {
            verify::predict::run(&CellSpec::by_name(cell)?, models)
        }
        Command::Verify { what: VerifyCommand::Hold { cell, liberty } } => {
            let ctx = context(&cli)?;
            verify::hold::run(&ctx, &verify::hold::cell_of(cell)?, liberty.as_deref())
        }
    }
}

// Worker threads of rayon. Without --jobs rayon takes RAYON_NUM_THREADS
// or every core.
fn workers(jobs: Option<usize>) -> Result<(), String> {
    if jobs == Some(0) {
        return Err("--jobs 0: give at least one worker".into());
    }
    rayon::ThreadPoolBuilder::new().num_threads(jobs.unwrap_or(0)).build_global()
        .map_err(|e| format!("--jobs: {}", e))
}

fn main() {
    let cli = Cli::parse();
    if let Err(e) = workers(cli.jobs).and_then(|_| run(cli)) {
        eprintln!("ovnix: error: {}", e);
        std::process::exit(1);
    }
}
