"""Model bench: python -m lnameas.model_bench."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import rf
from .loop_bench import core_text, lna_text
from .raw import RawFileError, read_vectors

F0 = 7.875e9                  # Hz, where gain and compression are judged
R_SOURCE = 50.0               # ohm
SWEEP = (2e9, 20e9, 721)      # Hz, ac sweep of the band fit
RANGES = ("hi", "lo")

# tone runs: the gain first expands, so the -1 dB level is bisected between
# a small-signal run and a drive that is surely compressed
TONE_STOP = 8e-9              # s
TONE_WINDOW = (5e-9, 8e-9)    # s, after the tank and the bias have settled
P_SMALL = -50.0               # dBm, reference of the compression
P_LARGE = 0.0                 # dBm, must be compressed by more than 1 dB
BISECTIONS = 6
COMPRESSION = -1.0            # dB

MODEL_NAME = "lna_model"
MODEL_SOURCE = "model/lna.va"

LNA_DUT = "XLNA rfin rfout vdd_pin 0 range {top}"
MODEL_DUT = f"NLNA rfin rfout vdd_pin 0 range {MODEL_NAME}"

CIRCUIT = """.include {root}/circuit/coils.spice
{lna}
"""

FIXTURE = """.include {root}/benches/sampler_load.spice
.include {root}/benches/supply.spice

XSUP vdd_pin 0 supply
{dut}
VRANGE range_drive 0 dc {range_level}
RRANGE range_drive range 1k
"""

SMALL_SIGNAL = """* model bench: small-signal runs of the transistors
.include {header}
.include {netlist}
{core}
{circuit}
{fixture}
XLOAD rfout_load 0 sampler_load
VLOAD rfout rfout_load dc 0
IOUT 0 rfout dc 0 ac 0
VSRC src 0 dc 0 ac 1
RSRC src rfin 50 noisy=0

.control
set filetype=ascii
op
let idd = -i(v.xsup.vsupply)
let vout = v(rfout)
echo "op_idd = $&idd"
echo "op_vout = $&vout"
{sweeps}
.endc
.end
"""

SWEEP_RANGE = """alter VRANGE dc={range_level}
alter VSRC ac=1
alter IOUT ac=0
ac lin {points} {f_start} {f_stop}
write ac_{tag}.raw v(rfin) v(rfout)
noise v(rfout) VSRC lin 3 {f_noise_lo} {f_noise_hi}
setplot {noise_plot}
write noise_{tag}.raw frequency inoise_spectrum
alter VSRC ac=0
alter IOUT ac=1
ac lin 3 {f_noise_lo} {f_noise_hi}
write zout_{tag}.raw v(rfout) i(vload)
"""

TONE = """* model bench: tones from 50 ohm
{header_lines}
{fixture}
XLOAD rfout 0 sampler_load
{source}

.control
set filetype=ascii
save v(rfin) v(rfout)
tran 2p {stop} 0 2p
write {raw} v(rfin) v(rfout)
.endc
.end
"""

MODEL_AC = """* model bench: the model in the band
{header_lines}
{fixture}
XLOAD rfout 0 sampler_load
VSRC src 0 dc 0 ac 1
RSRC src rfin 50 noisy=0

.control
set filetype=ascii
ac lin 3 {f_noise_lo} {f_noise_hi}
write model_ac_hi.raw v(rfin) v(rfout)
noise v(rfout) VSRC lin 3 {f_noise_lo} {f_noise_hi}
setplot noise1
write model_noise_hi.raw frequency inoise_spectrum
alter VRANGE dc=0
ac lin 3 {f_noise_lo} {f_noise_hi}
write model_ac_lo.raw v(rfin) v(rfout)
noise v(rfout) VSRC lin 3 {f_noise_lo} {f_noise_hi}
setplot noise3
write model_noise_lo.raw frequency inoise_spectrum
.endc
.end
"""

NGSPICE_ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|Unable to open|"
    r"Unknown model type|no such command", re.M)


class ModelBenchError(Exception):
    """A run failed or its results cannot be used."""


# measurements

def dbm_to_emf(p_dbm, r_source=R_SOURCE):
    """Peak EMF of a source of r_source whose available power is p_dbm."""
    return math.sqrt(8.0 * r_source * 1e-3 * 10.0 ** (p_dbm / 10.0))


def tanh_fundamental(amplitude):
    """Fundamental amplitude of tanh(amplitude cos wt)."""
    theta = (np.arange(4096) + 0.5) * np.pi / 4096
    return float(2.0 * np.mean(np.tanh(amplitude * np.cos(theta)) * np.cos(theta)))


def tanh_p1db_amplitude():
    """Drive of tanh(x), in units of its knee, that compresses by 1 dB."""
    target = 10.0 ** (COMPRESSION / 20.0)
    low, high = 1e-3, 10.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if tanh_fundamental(middle) / middle > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def bisect_p1db(compression_at, p_small=P_SMALL, p_large=P_LARGE,
                steps=BISECTIONS):
    """Input level (dBm) where compression_at(dBm) crosses COMPRESSION.

    compression_at(p_small) is taken as 0 dB. The gain may expand first,
    so only the drive p_large must be known to compress by more than 1 dB.
    The last bracket is interpolated linearly.
    """
    low, c_low = p_small, 0.0
    high, c_high = p_large, compression_at(p_large)
    if not c_high < COMPRESSION:
        raise ModelBenchError(
            f"compression at {p_large} dBm is {c_high:.3g} dB, not below "
            f"{COMPRESSION} dB")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        c_middle = compression_at(middle)
        if c_middle > COMPRESSION:
            low, c_low = middle, c_middle
        else:
            high, c_high = middle, c_middle
    return low + (COMPRESSION - c_low) * (high - low) / (c_high - c_low)


def band_fit(freq, gain):
    """Centre frequency and loaded Q of a band-pass from |gain| over a sweep.

    The centre is the peak, refined by a parabola through the three points
    around it; Q is the centre over the -3 dB width, whose edges are
    interpolated. Returns (f0, q, peak gain as a ratio).
    """
    freq, magnitude = rf._sweep(freq, np.abs(gain), "band_fit")
    index = int(np.argmax(magnitude))
    if index == 0 or index == freq.size - 1:
        raise rf.MeasurementError("band_fit: the peak is at an end of the sweep")
    db = 20.0 * np.log10(magnitude[index - 1:index + 2])
    step = freq[index + 1] - freq[index]
    curvature = db[0] - 2.0 * db[1] + db[2]
    offset = 0.5 * (db[0] - db[2]) / curvature if curvature < 0 else 0.0
    f0 = freq[index] + offset * step
    peak_db = db[1] - 0.25 * (db[0] - db[2]) * offset
    edge_db = peak_db - 10.0 * math.log10(2.0)
    db_all = 20.0 * np.log10(magnitude)
    below = np.nonzero(db_all[:index] < edge_db)[0]
    above = np.nonzero(db_all[index:] < edge_db)[0]
    if below.size == 0 or above.size == 0:
        raise rf.MeasurementError("band_fit: a -3 dB edge is outside the sweep")
    i = below[-1]
    f_low = np.interp(edge_db, db_all[i:i + 2], freq[i:i + 2])
    j = index + above[0]
    f_high = np.interp(edge_db, db_all[j - 1:j + 1][::-1], freq[j - 1:j + 1][::-1])
    return f0, f0 / (f_high - f_low), 10.0 ** (peak_db / 20.0)


def band_pass(freq, f0, q):
    """The model's second-order band-pass, unity at f0."""
    s = 1j * np.asarray(freq, dtype=float) / f0
    return (s / q) / (s * s + s / q + 1.0)


def model_card(parameters):
    words = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model {MODEL_NAME} lna {words}\n"


# runs

def run_deck(folder, name, text):
    """Run one deck with ngspice in folder; returns its output."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                         capture_output=True, text=True)
    output = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(output)
    if run.returncode != 0 or NGSPICE_ERROR.search(output):
        raise ModelBenchError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return output


def load(folder, file_name, *names):
    return read_vectors(folder / file_name, *names)


def echoed(output, name):
    match = re.search(rf"^{name} = (\S+)\s*$", output, re.M)
    if not match:
        raise ModelBenchError(f"no line '{name} = ...' in the output")
    return float(match.group(1))


class Bench:
    def __init__(self, folder, header, netlist, root, vdd, top="lna"):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.root = root
        self.vdd = vdd
        self.core = core_text(netlist.read_text(), root)
        circuit = lna_text(netlist.read_text(), root)
        if top != "lna":
            circuit += "\n" + lna_text(netlist.read_text(), root, top)
        self.circuit = CIRCUIT.format(root=root, lna=circuit)
        self.dut = LNA_DUT.format(top=top)

    def range_level(self, tag):
        return self.vdd if tag == "hi" else 0.0

    def fixture(self, dut, tag):
        return FIXTURE.format(root=self.root, dut=dut,
                              range_level=self.range_level(tag))

    def transistor_lines(self):
        return f".include {self.header}\n.include {self.netlist}\n{self.core}"

    def model_lines(self):
        return (f".include {self.header}\n.include {self.folder / 'lna_model.spice'}\n"
                f".control\npre_osdi {self.folder / 'lna.osdi'}\n.endc\n")

    def small_signal(self):
        f_noise = (F0 - 10e6, F0 + 10e6)
        sweeps = "".join(SWEEP_RANGE.format(
            tag=tag, range_level=self.range_level(tag), points=SWEEP[2],
            noise_plot=f"noise{2 * index + 1}",
            f_start=SWEEP[0], f_stop=SWEEP[1],
            f_noise_lo=f_noise[0], f_noise_hi=f_noise[1])
            for index, tag in enumerate(RANGES))
        output = run_deck(self.folder, "small_signal", SMALL_SIGNAL.format(
            header=self.header, netlist=self.netlist, core=self.core,
            circuit=self.circuit, fixture=self.fixture(self.dut, "hi"),
            sweeps=sweeps))
        result = {"idd": echoed(output, "op_idd"),
                  "vout_dc": echoed(output, "op_vout")}
        for tag in RANGES:
            freq, v_in, v_out = load(self.folder, f"ac_{tag}.raw",
                                     "frequency", "v(rfin)", "v(rfout)")
            gain = v_out / v_in
            result[f"gain_{tag}"] = abs(rf.at(freq, gain, F0))
            result[f"v_in_{tag}"] = complex(rf.at(freq, v_in, F0))
            result[f"f0_{tag}"], result[f"q_{tag}"], result[f"peak_{tag}"] = \
                band_fit(freq, gain)
            freq, inoise = load(self.folder, f"noise_{tag}.raw",
                                "frequency", "inoise_spectrum")
            result[f"inoise_{tag}"] = float(rf.at(freq, np.real(inoise), F0))
            freq, v_out, i_load = load(self.folder, f"zout_{tag}.raw",
                                       "frequency", "v(rfout)", "i(vload)")
            result[f"zout_{tag}"] = complex(rf.at(freq, v_out / (1.0 - i_load), F0))
        return result

    def dut_lines(self, model):
        """Models, netlist and DUT line of the transistors or of the model."""
        if model:
            return self.model_lines(), MODEL_DUT
        return self.transistor_lines() + self.circuit, self.dut

    def tones(self, model, tag, emf, frequencies, name, stop):
        """RFOUT's waveform with one EMF of each frequency in series behind 50 ohm."""
        lines, dut = self.dut_lines(model)
        source, node = [], "0"
        for index, frequency in enumerate(frequencies):
            source.append(f"VSRC{index} src{index} {node} dc 0 sin(0 {emf:.9g} {frequency})")
            node = f"src{index}"
        source.append(f"RSRC {node} rfin 50")
        run_deck(self.folder, name, TONE.format(
            header_lines=lines, fixture=self.fixture(dut, tag),
            source="\n".join(source), stop=stop, raw=f"{name}.raw"))
        return load(self.folder, f"{name}.raw", "time", "v(rfout)")

    def tone_gain(self, model, tag, p_dbm, label):
        """RFOUT's tone over the source EMF, in dB, at one input level."""
        emf = dbm_to_emf(p_dbm)
        name = f"{'model_' if model else ''}tone_{tag}_{label}"
        t, v_out = self.tones(model, tag, emf, (F0,), name, TONE_STOP)
        return 20.0 * math.log10(rf.tone_amplitude(t, v_out, F0, *TONE_WINDOW) / emf)

    def p1db(self, model):
        """The -1 dB input level of each range, by bisection."""
        def one(tag):
            reference = self.tone_gain(model, tag, P_SMALL, "small")
            count = iter(range(1, 100))
            return bisect_p1db(lambda p_dbm: self.tone_gain(
                model, tag, p_dbm, f"run{next(count)}") - reference)
        with ThreadPoolExecutor(max_workers=len(RANGES)) as pool:
            return dict(zip(RANGES, pool.map(one, RANGES)))

    def compile_model(self):
        run = subprocess.run(["openvaf", str(self.root / MODEL_SOURCE), "-o",
                              str(self.folder / "lna.osdi")],
                             capture_output=True, text=True)
        (self.folder / "openvaf.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or not (self.folder / "lna.osdi").is_file():
            raise ModelBenchError(f"openvaf failed, see {self.folder / 'openvaf.log'}")

    def write_card(self, parameters):
        (self.folder / "lna_model.spice").write_text(model_card(parameters))

    def model_ac(self, parameters):
        self.write_card(parameters)
        run_deck(self.folder, "model_ac", MODEL_AC.format(
            header_lines=self.model_lines(),
            fixture=self.fixture(MODEL_DUT, "hi"),
            f_noise_lo=F0 - 10e6, f_noise_hi=F0 + 10e6))
        result = {}
        for tag in RANGES:
            freq, v_in, v_out = load(self.folder, f"model_ac_{tag}.raw",
                                     "frequency", "v(rfin)", "v(rfout)")
            result[f"gain_{tag}"] = abs(rf.at(freq, v_out / v_in, F0))
            result[f"v_in_{tag}"] = complex(rf.at(freq, v_in, F0))
            freq, inoise = load(self.folder, f"model_noise_{tag}.raw",
                                "frequency", "inoise_spectrum")
            result[f"inoise_{tag}"] = float(rf.at(freq, np.real(inoise), F0))
        return result


def fit_model(bench, transistors, p1db):
    """Model parameters from the transistor runs at this corner."""
    parameters = {
        "f_match": F0,
        "rout": max(transistors["zout_hi"].real, 1.0),
        "vout_dc": transistors["vout_dc"],
        "idd": transistors["idd"],
    }
    for tag in RANGES:
        # the model's input takes the transistors' own admittance at F0, so
        # V(RFIN) over the EMF (AC 1 V) and S11 agree there, and so does
        # RFOUT over the EMF
        v_in = transistors[f"v_in_{tag}"]
        admittance = (1.0 - v_in) / (R_SOURCE * v_in)
        parameters[f"gin_{tag}"] = admittance.real
        parameters[f"bin_{tag}"] = admittance.imag
        share = abs(v_in)
        parameters[f"f0_{tag}"] = transistors[f"f0_{tag}"]
        parameters[f"q_{tag}"] = transistors[f"q_{tag}"]
        parameters[f"en_{tag}"] = 0.0
        parameters[f"gain_{tag}"] = 1.0
        shape = abs(band_pass(F0, transistors[f"f0_{tag}"], transistors[f"q_{tag}"]))
        drive = share * dbm_to_emf(p1db[tag]) * shape
        parameters[f"knee_{tag}"] = drive / tanh_p1db_amplitude()

    # gains: the output divider into the sampler depends on the load, so the
    # model is run once at unity gain and scaled to the transistors' peak
    unity = bench.model_ac(parameters)
    for tag in RANGES:
        shape = abs(band_pass(F0, parameters[f"f0_{tag}"], parameters[f"q_{tag}"]))
        gain = transistors[f"peak_{tag}"] * shape / unity[f"gain_{tag}"]
        parameters[f"gain_{tag}"] = gain

        # The sampler's own noise is in both benches, so the model's input
        # noise is what remains of the transistors' after it, scaled from
        # the EMF to RFIN.
        load_noise = unity[f"inoise_{tag}"] / gain
        remaining = transistors[f"inoise_{tag}"] ** 2 - load_noise ** 2
        if remaining <= 0:
            raise ModelBenchError(f"{tag} range: the load alone is noisier than the LNA")
        parameters[f"en_{tag}"] = abs(transistors[f"v_in_{tag}"]) * math.sqrt(remaining)
    bench.write_card(parameters)
    return parameters


def fit(folder, header, netlist, vdd, root):
    """The bench, the transistors' figures and -1 dB levels, and the model's
    parameters, whose card is left in folder as lna_model.spice."""
    bench = Bench(folder, header, netlist, root, vdd)
    bench.compile_model()
    transistors = bench.small_signal()
    p1db_transistors = bench.p1db(model=False)
    parameters = fit_model(bench, transistors, p1db_transistors)
    return bench, transistors, p1db_transistors, parameters


def figures(folder, header, netlist, vdd, root):
    bench, transistors, p1db_transistors, parameters = fit(
        folder, header, netlist, vdd, root)
    model = bench.model_ac(parameters)
    p1db_model = bench.p1db(model=True)

    errors = {tag: 20.0 * math.log10(model[f"gain_{tag}"] / transistors[f"gain_{tag}"])
              for tag in RANGES}

    def nf(inoise):
        return float(rf.nf_db(inoise, R_SOURCE, source_in_deck=False))

    def s11_db(v_in):
        return float(rf.s11_db(v_in, 1.0, R_SOURCE))

    return [
        ("p1db_hi_dbm", p1db_model["hi"]),
        ("p1db_lo_dbm", p1db_model["lo"]),
        ("gain_err_db", max(abs(errors["hi"]), abs(errors["lo"]))),
        ("gain_err_hi_db", errors["hi"]),
        ("gain_err_lo_db", errors["lo"]),
        ("p1db_hi_transistors_dbm", p1db_transistors["hi"]),
        ("p1db_lo_transistors_dbm", p1db_transistors["lo"]),
        ("p1db_fit_err_db", max(abs(p1db_model[tag] - p1db_transistors[tag]) for tag in RANGES)),
        ("s11_hi_transistors_db", s11_db(transistors["v_in_hi"])),
        ("s11_hi_model_db", s11_db(model["v_in_hi"])),
        ("s11_lo_transistors_db", s11_db(transistors["v_in_lo"])),
        ("s11_lo_model_db", s11_db(model["v_in_lo"])),
        ("gain_hi_transistors_db", 20.0 * math.log10(transistors["gain_hi"])),
        ("gain_lo_transistors_db", 20.0 * math.log10(transistors["gain_lo"])),
        ("gain_hi_model_db", 20.0 * math.log10(model["gain_hi"])),
        ("gain_lo_model_db", 20.0 * math.log10(model["gain_lo"])),
        ("f0_hi_ghz", parameters["f0_hi"] * 1e-9),
        ("f0_lo_ghz", parameters["f0_lo"] * 1e-9),
        ("q_hi", parameters["q_hi"]),
        ("q_lo", parameters["q_lo"]),
        ("nf_hi_transistors_db", nf(transistors["inoise_hi"])),
        ("nf_hi_model_db", nf(model["inoise_hi"])),
        ("nf_lo_transistors_db", nf(transistors["inoise_lo"])),
        ("nf_lo_model_db", nf(model["inoise_lo"])),
        ("rout_ohm", parameters["rout"]),
        ("idd_model_ma", parameters["idd"] * 1e3),
    ]


def signoff_environment():
    """Run folder, header, netlist and supply that signoff gives a command."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as err:
        raise ModelBenchError(f"{err} is not set") from None


def print_figures(program, make_lines):
    """Print 'name = number' lines; 1 if anything failed."""
    try:
        lines = make_lines()
        for name, value in lines:
            if not math.isfinite(value):
                raise ModelBenchError(f"{name} is {value}")
    except (OSError, ValueError, ModelBenchError, RawFileError,
            rf.MeasurementError) as err:
        print(f"{program}: {err}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


def transistor_p1db(folder, header, netlist, vdd, root, top):
    """The -1 dB input levels of a top cell's transistors, with no model fit."""
    p1db = Bench(folder, header, netlist, root, vdd, top).p1db(model=False)
    return [(f"p1db_{tag}_transistors_dbm", p1db[tag]) for tag in RANGES]


def main(argv=None):
    """No arguments: the model's fit to lna. 'transistors TOP': TOP's own
    -1 dB levels alone."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        return print_figures("model_bench", lambda: figures(
            *signoff_environment(), Path.cwd()))
    if len(argv) == 2 and argv[0] == "transistors":
        return print_figures("model_bench", lambda: transistor_p1db(
            *signoff_environment(), Path.cwd(), argv[1]))
    print("usage: python -m lnameas.model_bench [transistors TOP]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
