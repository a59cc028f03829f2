# ============================================================================
# run.py      Builds and runs the cocotb cases in Icarus
# ============================================================================

import json
import math
import shutil
import sys
import tempfile
from pathlib import Path

from quelldrift.cosim.tank import TYPICAL_DRIFT, Tank, save_parameters
from quelldrift.model import LoopParameters, ModelError

ROOT = Path(__file__).resolve().parents[2]
TOP = ROOT / "benches" / "logic" / "cosim_top.sv"
LINES_WRAPPER = ROOT / "benches" / "logic" / "qd_ctrl_lines.sv"
TOPLEVEL = "cosim_top"
TEST_MODULE = "quelldrift.cosim.cases"

LOGIC_CASES = [
    "good_start",
    "slow_settle",
    "tank_high_track",
    "tank_low_track",
    "tank_high_search",
    "tank_low_search",
    "drift_beyond_fine",
    "single_slip",
    "residual_error",
    "reference_stop",
    "power_down_frozen",
    "restart_inverted",
]
BEYOND_BANK_CASES = ["tank_high_track", "tank_low_track", "tank_high_search", "tank_low_search"]


class CosimRunError(RuntimeError):
    """Icarus or cocotb is missing, the build failed, or a case left no result."""


# ----------------------------------------------------------------------------
# Simulator run
# ----------------------------------------------------------------------------

def _sources(rtl):
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources or not TOP.is_file() or not LINES_WRAPPER.is_file():
        raise CosimRunError(f"{rtl}: no SystemVerilog sources, or the cosim top level is missing")
    return [*sources, LINES_WRAPPER, TOP]


def read_results(path, cases):
    """Entries of the results file by case; a missing or garbled entry is an error."""
    path = Path(path)
    entries = {}
    if path.is_file():
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if not line.strip():
                continue
            try:
                entry = json.loads(line)
                name = entry["case"]
                checks = [(str(check), bool(ok), str(detail)) for check, ok, detail in entry["checks"]]
                figures = dict(entry["figures"])
            except (ValueError, KeyError, TypeError) as error:
                raise CosimRunError(f"{path.name} line {number}: garbled result ({error})") from None
            entries[name] = {"checks": checks, "figures": figures}
    missing = [case for case in cases if case not in entries]
    if missing:
        raise CosimRunError(f"no result from case(s) {', '.join(missing)}; see the cocotb log")
    return entries


SIMULATORS = {"icarus": ("iverilog", "vvp"), "verilator": ("verilator", "make")}

# Verilator warns of the RTL's files without a timescale and of lint points
# that Icarus accepts, none of which changes the simulation.
VERILATOR_ARGUMENTS = ["--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-TIMESCALEMOD"]


def run_cases(parameters, cases, folder=None, settings=None, rtl=ROOT / "rtl", simulator="icarus",
              build=None):
    """Run the named cocotb cases on the loop parameters; return their results by case.

    build names a build folder that runs on the same simulator share, whose
    own build step then redoes only what has changed.
    """
    if not isinstance(parameters, LoopParameters):
        raise ModelError("run_cases needs LoopParameters")
    if simulator not in SIMULATORS:
        raise CosimRunError(f"no simulator {simulator!r}; known are {', '.join(SIMULATORS)}")
    for tool in SIMULATORS[simulator]:
        if shutil.which(tool) is None:
            raise CosimRunError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise CosimRunError(f"cocotb is not installed ({error})") from None

    if folder is None:
        with tempfile.TemporaryDirectory() as scratch:
            return run_cases(parameters, cases, scratch, settings, rtl, simulator, build)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = folder / "loop_parameters.json"
    settings_file = folder / "cosim_settings.json"
    results_file = folder / "cosim_results.jsonl"
    save_parameters(parameters, parameter_file)
    settings_file.write_text(json.dumps(settings or {}))
    results_file.unlink(missing_ok=True)

    runner = get_runner(simulator)
    build = folder / "cosim_build" if build is None else Path(build).resolve()
    arguments = ["-g2012"] if simulator == "icarus" else VERILATOR_ARGUMENTS
    try:
        runner.build(sources=_sources(rtl), hdl_toplevel=TOPLEVEL, build_dir=build,
                     build_args=arguments, timescale=("1ns", "1fs"),
                     log_file=folder / "cosim_build.log")
    except (SystemExit, Exception) as error:
        raise CosimRunError(f"{simulator} build failed ({error}); see {folder / 'cosim_build.log'}") from None

    # The runner hands the caller's sys.path to the simulator, which runs in
    # another folder, so the project root must be on it as an absolute path.
    if str(ROOT) not in sys.path:
        sys.path.append(str(ROOT))
    environment = {
        "QUELLDRIFT_COSIM_PARAMETERS": str(parameter_file),
        "QUELLDRIFT_COSIM_SETTINGS": str(settings_file),
        "QUELLDRIFT_COSIM_RESULTS": str(results_file),
        "COCOTB_REWRITE_ASSERTION_FILES": "",
    }
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, build_dir=build,
                    test_dir=folder, testcase=list(cases), extra_env=environment,
                    results_xml=str(folder / "cosim_results.xml"), log_file=folder / "cosim.log",
                    seed=1)
    except (SystemExit, Exception) as error:
        raise CosimRunError(f"cocotb run failed ({error}); see {folder / 'cosim.log'}") from None
    try:
        return read_results(results_file, cases)
    except CosimRunError as error:
        log = folder / "cosim.log"
        tail = log.read_text().splitlines()[-12:] if log.is_file() else ["(no cocotb log)"]
        raise CosimRunError(f"{error}\n" + "\n".join(tail)) from None


# ----------------------------------------------------------------------------
# Figures for the model bench
# ----------------------------------------------------------------------------

def lock_time_us(parameters, folder=None, simulator="icarus", build=None):
    """Worst cold-start lock time (us) from the release of rst_n over both raw orders.

    A start that has not locked 60 us after release gives inf.
    """
    result = run_cases(parameters, ["lock_time"], folder, simulator=simulator, build=build)["lock_time"]
    times = result["figures"].get("lock_us")
    if not isinstance(times, list) or len(times) != 2:
        raise CosimRunError(f"lock_time gave no pair of lock times: {times!r}")
    return max(math.inf if time is None else float(time) for time in times)


def window_margin_mv(parameters, points=7, folder=None):
    """Least distance (mV) of vtune at lock from the window edges, over tank offsets.

    The offsets run in equal steps across one coarse step of the parameters'
    band at vmid, centred on the fitted tank. A start that has not locked
    60 us after release gives -inf.
    """
    if not isinstance(points, int) or points < 2:
        raise ModelError(f"points must be a whole number of 2 or more, not {points!r}")
    tank = Tank(parameters)
    band = parameters.band
    step = float(tank.band_frequency(min(band + 1, 31), tank.vmid)) \
        - float(tank.band_frequency(max(band - 1, 0), tank.vmid))
    step /= min(band + 1, 31) - max(band - 1, 0)
    offsets = [step * (k / (points - 1) - 0.5) for k in range(points)]
    result = run_cases(parameters, ["lock_window"], folder, {"offsets": offsets})["lock_window"]
    locks = result["figures"].get("locks")
    if not isinstance(locks, list) or len(locks) != points:
        raise CosimRunError(f"lock_window gave {locks!r} for {points} offsets")
    low, high = parameters.window
    margins = [-math.inf if lock["vtune"] is None else min(lock["vtune"] - low, high - lock["vtune"])
               for lock in locks]
    return 1e3 * min(margins)


def ramp_run(parameters, drift=TYPICAL_DRIFT, folder=None, curve_temperature=27.0,
             rate=10.0, start=-40.0, stop=125.0, simulator="icarus", build=None):
    """Figures and checks of the model through a temperature ramp with the tracker acting.

    The tank moves drift Hz per degree from the temperature of its tuning
    curves, and the ramp runs at rate degrees per ms after a cold start at
    its first temperature.
    """
    settings = {"drift": drift, "curve_temperature": curve_temperature, "ramp_rate": rate,
                "ramp_from": start, "ramp_to": stop}
    return run_cases(parameters, ["ramp"], folder, settings, simulator=simulator, build=build)["ramp"]


def ramp_slips(parameters, drift=TYPICAL_DRIFT, folder=None, curve_temperature=27.0,
               rate=10.0, start=-40.0, stop=125.0):
    """Cycle slips of the model through the temperature ramp of ramp_run."""
    return locked_slips(ramp_run(parameters, drift, folder, curve_temperature, rate, start, stop))


def locked_slips(result):
    """Slips of a ramp run, which exist only if the loop locked before the ramp."""
    slips = result["figures"].get("slips")
    if slips is None:
        raise CosimRunError("the ramp found no lock before the ramp began")
    return int(slips)
