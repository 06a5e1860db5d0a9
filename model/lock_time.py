"""Cold-start lock time of the controller RTL around the plant"""
import argparse
import csv
import json
import math
import os
import resource
import shutil
import sys
import tempfile
import time
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge
from cocotb.utils import get_sim_time

from model.plant import COUNT_DIVIDE, RATIO, REFS_PER_LOGIC, Plant, PlantError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "plant_top"

FREF_LOW_HZ = 146.9e6
FREF_HIGH_HZ = 153.1e6
FREF_STEP_HZ = 0.1e6
EDGE_OFFSET = 2e-4
COUNT_PHASES = (0.0, 0.37, 0.71)
LOCK_ERROR_S = 100e-12
RESET_CYCLES = 2
TIMEOUT_CYCLES = 1500

ADDR_CTRL = 0
ADDR_BAND_OVR = 1
ADDR_TRIM_OVR = 2
ADDR_STATUS = 3
ADDR_CODES = 4
ADDR_COUNT = 5

LOCK = 0x01
LOSS_OF_LOCK = 0x02
CAL_DONE = 0x04
CAL_FAIL = 0x08
DIVIDER_FAIL = 0x10

RECAL = 0x01
BAND_OVERRIDE = 0x02
TRIM_OVERRIDE = 0x04
RELOCK_ON_LOSS = 0x08
OPEN_LOOP = 0x10


class LockTimeError(RuntimeError):
    pass


def sources():
    package = RTL / "wiska_pkg.sv"
    if not package.exists():
        raise LockTimeError(f"{package} is missing")
    others = sorted(path for path in RTL.glob("*.sv") if path != package)
    return [package, *others, Path(__file__).resolve().parent / "plant_top.sv"]


def build(build_dir):
    """Compile the controller and the plant's clocks for Icarus."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    runner.build(sources=[str(path) for path in sources()], hdl_toplevel=TOP, build_dir=str(build_dir),
                 timescale=("1ns", "1fs"), always=True, log_file=str(build_dir / "build.log"))
    return runner


# ---------------------------------------------------------------- harness

class LoopHarness:
    """The controller RTL closed around a Plant, one clk_logic period per tick."""

    def __init__(self, dut, plant, count_phase=0.0):
        self.dut = dut
        self.plant_params = dict(plant)
        self.pd = False
        self.cycles = 0
        self.trace = None
        self.controls = 0
        self.rdata = None
        self.previous_errors = [math.inf] * REFS_PER_LOGIC
        self._driven = {}
        self.new_plant(count_phase=count_phase)

    # ------------------------------------------------------------ set-up

    def new_plant(self, fref_hz=None, count_phase=0.0, **changes):
        params = dict(self.plant_params, **changes)
        if fref_hz is not None:
            params["fref_hz"] = fref_hz
        self.plant = Plant(params, count_phase=count_phase)
        self.count_phase = count_phase
        self.drive("logic_half_ns", 0.5e9 * REFS_PER_LOGIC / self.plant.fref_hz)
        self.drive("cnt_delay_ns", count_phase * 1e9 * COUNT_DIVIDE / self.plant.fref_hz)
        return self.plant

    def set_reference(self, fref_hz):
        self.plant.set_reference(fref_hz)
        self.drive("logic_half_ns", 0.5e9 * REFS_PER_LOGIC / fref_hz)

    def drive(self, name, value):
        if self._driven.get(name) != value:
            getattr(self.dut, name).value = value
            self._driven[name] = value

    # ------------------------------------------------------------ controller outputs

    @property
    def band(self):
        return self.controls & 0xF

    @property
    def trim(self):
        return (self.controls >> 4) & 0x7

    @property
    def cp_en(self):
        return bool(self.controls >> 7 & 1)

    @property
    def preset(self):
        return bool(self.controls >> 8 & 1)

    @property
    def lock(self):
        return bool(self.controls >> 9 & 1)

    @property
    def worst_error_s(self):
        """Largest phase error around the clock edge that set the outputs now seen."""
        return max(abs(error) for error in self.previous_errors)

    # ------------------------------------------------------------ time

    async def tick(self, cycles=1, we=0, addr=None, wdata=None):
        for _ in range(cycles):
            await FallingEdge(self.dut.clk_logic)
            value = self.dut.controls.value
            if not value.is_resolvable:
                raise LockTimeError(f"controller outputs are unknown ({value}) at cycle {self.cycles}")
            self.controls = value.to_unsigned()
            data = self.dut.rdata.value
            self.rdata = data.to_unsigned() if data.is_resolvable else None
            self.drive("pd", int(self.pd))
            self.drive("we", we)
            if addr is not None:
                self.drive("addr", addr)
            if wdata is not None:
                self.drive("wdata", wdata)

            self.previous_errors = self.plant.errors_s or self.previous_errors
            cycle = self.plant.step(self.band, self.trim, self.cp_en, self.preset, self.pd)
            self.drive("wide_pulse", int(cycle.wide))
            if cycle.fb_hz > 0:
                self.drive("cnt_half_ns", 0.5e9 * COUNT_DIVIDE / cycle.fb_hz)
                self.drive("cnt_run", 1)
            else:
                self.drive("cnt_run", 0)
            if self.trace is not None:
                self.trace.append((self.now_s(), self.band, self.trim,
                                   self.plant.oscillator_hz(self.band, self.plant.vtune), self.plant.vtune))
            self.cycles += 1

    def now_s(self):
        return get_sim_time("ns") * 1e-9

    async def write(self, addr, value):
        await self.tick(we=1, addr=addr, wdata=value)
        await self.tick(we=0)

    async def read(self, addr):
        await self.tick(addr=addr)
        await self.tick()
        if self.rdata is None:
            raise LockTimeError(f"rdata is unknown at address {addr}")
        return self.rdata

    async def reset(self):
        """Hold reset for a few cycles and release it. Returns the release time."""
        self.dut.rst_n.value = 0
        await self.tick(RESET_CYCLES)
        self.dut.rst_n.value = 1
        return self.now_s()

    async def cold_start(self, fref_hz, count_phase=0.0, **changes):
        self.pd = False
        self.new_plant(fref_hz, count_phase, **changes)
        self.dut.we.value = 0
        self._driven["we"] = 0
        return await self.reset()

    async def run_until_lock(self, released_s, timeout_cycles=TIMEOUT_CYCLES):
        """Run until lock is asserted with the phase error below 100 ps.

        Returns (lock time in seconds or None, whether lock was seen with a larger error first).
        """
        early = False
        for _ in range(timeout_cycles):
            await self.tick()
            if self.lock:
                if self.worst_error_s < LOCK_ERROR_S:
                    # The lock flop was set half a period before this falling edge
                    return self.now_s() - self.plant_period_s() / 2 - released_s, early
                early = True
        return None, early

    def plant_period_s(self):
        return REFS_PER_LOGIC / self.plant.fref_hz


# ---------------------------------------------------------------- sweep

def sweep_cases(plant, phases=COUNT_PHASES):
    """Reference values of the sweep: the grid, the band decision edges and the trim-code edges."""
    model = Plant(plant)
    references = []
    steps = int(round((FREF_HIGH_HZ - FREF_LOW_HZ) / FREF_STEP_HZ))
    for k in range(steps + 1):
        references.append(("grid", round(FREF_LOW_HZ + k * FREF_STEP_HZ, 3)))

    # Add where a trial count crosses M at 64 and at 128 cycles
    for band in range(len(model.band_mid)):
        f_preset = model.oscillator_hz(band, model.vpreset)
        for counts in (0, 1, 2):
            edge = f_preset * (1 + counts / 128) / RATIO
            for side in (-1, 1):
                references.append((f"band {band} +{counts}/128", edge * (1 + side * EDGE_OFFSET)))

    # Add where the closed loop carries the oscillator past a Miller code's range
    for code, (low, high) in sorted(model.ranges.items()):
        for name, edge_hz in (("low", low), ("high", high)):
            if edge_hz <= 0:
                continue
            for side in (-1, 1):
                references.append((f"trim {code} {name}", edge_hz / RATIO * (1 + side * EDGE_OFFSET)))

    cases = []
    for kind, fref in references:
        if not FREF_LOW_HZ <= fref <= FREF_HIGH_HZ:
            continue
        for phase in phases:
            cases.append({"kind": kind, "fref_hz": fref, "count_phase": phase})
    return cases


@cocotb.test()
async def cold_starts(dut):
    """Cold starts listed in WISKA_LOCK_CASES, results to WISKA_LOCK_RESULTS."""
    job = json.loads(Path(os.environ["WISKA_LOCK_CASES"]).read_text())
    harness = LoopHarness(dut, job["plant"])
    results = []
    started = time.process_time()
    for index, case in enumerate(job["cases"]):
        tracing = bool(case.get("trace"))
        harness.trace = [] if tracing else None
        released = await harness.cold_start(case["fref_hz"], case["count_phase"])
        lock_time, early = await harness.run_until_lock(released)
        status = await harness.read(ADDR_STATUS)
        result = dict(case, lock_time_s=lock_time, early_lock=early, band=harness.band, trim=harness.trim,
                      cal_fail=bool(status & CAL_FAIL), divider_fail=bool(status & DIVIDER_FAIL))
        results.append(result)
        if tracing:
            with open(case["trace"], "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["time_s", "band", "trim", "f_osc_hz", "vtune_v"])
                for row in harness.trace:
                    writer.writerow([f"{row[0] - released:.6e}", row[1], row[2], f"{row[3]:.6e}", f"{row[4]:.5f}"])
        shown = "no lock" if lock_time is None else f"{lock_time * 1e6:.2f} us"
        print(f"lock_time: case {index + 1}/{len(job['cases'])} {case['kind']} "
              f"{case['fref_hz'] / 1e6:.4f} MHz phase {case['count_phase']:.2f}: {shown}, "
              f"band {harness.band} trim {harness.trim} ({time.process_time() - started:.0f} s)",
              file=sys.stderr, flush=True)
    Path(os.environ["WISKA_LOCK_RESULTS"]).write_text(json.dumps(results, indent=1))


def run_quietly(runner, log_path, **options):
    """Run the simulation with its log in a file. Progress lines on stderr still show."""
    sys.stdout.flush()
    saved = os.dup(1)
    with open(log_path, "w") as log:
        os.dup2(log.fileno(), 1)
        try:
            return runner.test(**options)
        finally:
            sys.stdout.flush()
            os.dup2(saved, 1)
            os.close(saved)


def simulate(plant, cases, work_dir):
    """Run the cases in one Icarus simulation and return their results."""
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    cases_path = work_dir / "cases.json"
    results_path = work_dir / "results.json"
    cases_path.write_text(json.dumps({"plant": plant, "cases": cases}))
    if results_path.exists():
        results_path.unlink()
    runner = build(work_dir / "sim")
    environment = {"WISKA_LOCK_CASES": str(cases_path), "WISKA_LOCK_RESULTS": str(results_path)}
    # The runner hands this process's sys.path to the simulator's Python
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    run_quietly(runner, work_dir / "simulation.log", hdl_toplevel=TOP, test_module="model.lock_time",
                build_dir=str(work_dir / "sim"), test_dir=str(work_dir), extra_env=environment,
                results_xml=str(work_dir / "results.xml"))
    if not results_path.exists():
        raise LockTimeError(f"the simulation wrote no results, see {work_dir / 'simulation.log'}")
    results = json.loads(results_path.read_text())
    if len(results) != len(cases):
        raise LockTimeError(f"the simulation finished {len(results)} of {len(cases)} cold starts")
    return results


def summarise(results):
    locked = [result for result in results if result["lock_time_s"] is not None]
    failed = [result for result in results if result["lock_time_s"] is None or result["cal_fail"]]
    worst = max(locked, key=lambda result: result["lock_time_s"]) if locked else None
    return {
        "worst_lock_time_s": None if worst is None else worst["lock_time_s"],
        "worst_case": worst,
        "failed": failed,
        "early_locks": sum(1 for result in results if result["early_lock"]),
        "cases": results,
    }


def load_plant(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise LockTimeError(f"cannot read {path}: {error}") from None
    if isinstance(data, dict) and isinstance(data.get("plant"), dict):
        data = data["plant"]
    if not isinstance(data, dict):
        raise LockTimeError(f"{path} holds no plant")
    Plant(data)
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="plant parameters (JSON)")
    parser.add_argument("--out", required=True, help="result file (JSON)")
    parser.add_argument("--trace", help="write one cold start as CSV")
    parser.add_argument("--trace-fref-mhz", type=float, default=150.0)
    parser.add_argument("--work", help="simulation folder, a temporary one when not given")
    args = parser.parse_args(argv)

    try:
        plant = load_plant(args.params)
        cases = sweep_cases(plant)
        if args.trace:
            cases.append({"kind": "trace", "fref_hz": args.trace_fref_mhz * 1e6, "count_phase": 0.0,
                          "trace": str(Path(args.trace).resolve())})
        print(f"lock_time: {len(cases)} cold starts", file=sys.stderr, flush=True)
        work = Path(args.work) if args.work else Path(tempfile.mkdtemp(prefix="lock_time_"))
        try:
            results = simulate(plant, cases, work)
        finally:
            if not args.work:
                shutil.rmtree(work, ignore_errors=True)
    except (LockTimeError, PlantError, OSError, RuntimeError) as error:
        print(f"lock_time: {error}", file=sys.stderr)
        return 2

    summary = summarise([result for result in results if result["kind"] != "trace"])
    summary["trace_case"] = next((result for result in results if result["kind"] == "trace"), None)
    Path(args.out).write_text(json.dumps(summary, indent=1))
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    if summary["worst_case"] is not None:
        worst = summary["worst_case"]
        print(f"lock_time: worst {worst['lock_time_s'] * 1e6:.2f} us at {worst['fref_hz'] / 1e6:.4f} MHz "
              f"({worst['kind']}, phase {worst['count_phase']:.2f}), {cpu:.0f} CPU s", file=sys.stderr)
    if summary["failed"]:
        for result in summary["failed"]:
            print(f"lock_time: no lock at {result['fref_hz'] / 1e6:.4f} MHz ({result['kind']}, "
                  f"phase {result['count_phase']:.2f}, cal_fail {int(result['cal_fail'])})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
