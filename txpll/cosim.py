# Modulator co-simulation in ngspice
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "txpll_mash.sv", ROOT / "rtl" / "txpll_mash_cosim.sv"]
TOP = "txpll_mash_cosim"
MODULUS = 509


class CosimError(RuntimeError):
    pass


def build(folder, n_int, k_frac):
    """Compile the modulator with N and k fixed into FOLDER and return the vvp file."""
    if not 0 <= n_int <= 15:
        raise CosimError("N = %r does not fit the 4-bit ratio" % n_int)
    if not 0 <= k_frac < MODULUS:
        raise CosimError("k = %r is outside 0..%d" % (k_frac, MODULUS - 1))
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not on PATH")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / ("mash_n%d_k%d.vvp" % (n_int, k_frac))
    command = ["iverilog", "-g2012", "-s", TOP,
               "-P", "%s.N_INT=%d" % (TOP, n_int),
               "-P", "%s.K_FRAC=%d" % (TOP, k_frac),
               "-o", str(target)] + [str(path) for path in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise CosimError("iverilog failed:\n%s%s" % (result.stdout, result.stderr))
    return target


def modulator(folder, n_int, k_frac, clock, ratio, name="mash", vdd=1.8,
              clock_to_output=300e-12, edge=100e-12, threshold_delay=10e-12):
    """Compile the modulator into FOLDER and return the ngspice lines that run it.

    CLOCK is the analog reference node. RATIO names the four analog nodes of
    ratio[3], ratio[2], ratio[1] and ratio[0], in that order. The ratio reads 0
    for the first clock-to-output delay of the run and 9 while the modulator is
    in reset. It leaves reset on the first rising edge of CLOCK, and after the
    falling edges that follow, counted from 0, the ratio is N + output(k, count)
    of model.mash.

    Give the transient a maximum step (20 ps to 1 ns ran cleanly). With
    ngspice's default maximum step a run stopped with "timestep too small" at
    a clock edge. Run ngspice in FOLDER, because the lines name the compiled
    modulator by its file name alone.
    """
    ratio = list(ratio)
    if len(ratio) != 4:
        raise CosimError("ratio needs four nodes, got %d" % len(ratio))
    # Name the file without its folder, because ngspice lowercases the model line and a path
    # with capitals then names no file
    target = build(folder, n_int, k_frac)
    digital = ["%s_r%d" % (name, bit) for bit in (3, 2, 1, 0)]

    # Bridges carry their own edges and delays because the defaults are 1 ns
    return [
        "* Modulator %s at N = %d, k = %d" % (name, n_int, k_frac),
        "a%s_clk [%s] [%s_clk] %s_in" % (name, clock, name, name),
        ".model %s_in adc_bridge in_low=%g in_high=%g rise_delay=%g fall_delay=%g"
        % (name, vdd / 2, vdd / 2, threshold_delay, threshold_delay),
        "a%s [%s_clk] [%s] %s_logic" % (name, name, " ".join(digital), name),
        '.model %s_logic d_cosim simulation="ivlng" sim_args=["%s"] delay=%g'
        % (name, target.name, clock_to_output),
        "a%s_ratio [%s] [%s] %s_out" % (name, " ".join(digital), " ".join(ratio), name),
        ".model %s_out dac_bridge out_low=0 out_high=%g out_undef=%g t_rise=%g t_fall=%g"
        % (name, vdd, vdd / 2, edge, edge),
    ]
