import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import plants
import results
from model.search import DECIDE_CYCLES, SETTLE_CYCLES, WAIT_CYCLES, search

PERIOD_NS = 250
MAX_CYCLES = 1000
HOLD_CYCLES = 8
RESET_CYCLES = 3
DONE_LIMIT_US = 100
OUTPUTS = ("code", "sq", "tune", "cmp_clk", "done")
RESET_VALUES = {"code": 32, "sq": 0, "tune": 1, "cmp_clk": 0, "done": 0}
FINISHED_VALUES = {"sq": 0, "tune": 0, "cmp_clk": 0, "done": 1}


def log_for(test):
    return results.Log(os.environ["LOGIC_CHECKS"], test)


def differences(outputs, expected):
    return ", ".join(f"{name} {outputs[name]} (not {value})" for name, value in expected.items()
                     if outputs[name] != value)


class Harness:
    """The tuner with its comparator answered at every cmp_clk rise, by a Plant or forced to follow sq."""

    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.forced = None
        self.edges = []
        self.release_ns = None
        self.cmp_clk = 0
        dut.rst_n.value = 0
        dut.test_en.value = 0
        dut.code_in.value = 0
        dut.cmp.value = 0
        Clock(dut.clk, PERIOD_NS, unit="ns").start()
        cocotb.start_soon(self.comparator())

    def outputs(self):
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            values[name] = int(value) if value.is_resolvable else None
        return values

    async def comparator(self):
        while True:
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            outputs = self.outputs()
            rose = self.cmp_clk == 0 and outputs["cmp_clk"] == 1
            self.cmp_clk = outputs["cmp_clk"]
            self.edges.append((get_sim_time("ns"), outputs))
            if None in outputs.values() or (self.plant is None and self.forced is None):
                continue
            if self.forced is not None:
                answer = outputs["sq"] ^ (self.forced == "inverse") if rose else None
            else:
                answer = self.plant.clock(outputs["code"], outputs["sq"], outputs["tune"], rose)
            if answer is not None:
                await Timer(1, unit="ns")
                self.dut.cmp.value = answer

    async def assert_reset(self, cycles=RESET_CYCLES):
        """Pull rst_n low between edges and hold it over some edges; the outputs seen in reset."""
        self.dut.rst_n.value = 0
        await Timer(1, unit="ns")
        seen = [self.outputs()]
        mark = len(self.edges)
        for _ in range(cycles):
            await FallingEdge(self.dut.clk)
        return seen + [outputs for _, outputs in self.edges[mark:]]

    async def release(self, fresh=True):
        # release at a falling edge, half a period before the first rising edge, as the model counts
        await FallingEdge(self.dut.clk)
        if fresh and self.plant is not None:
            self.plant.reset()
            self.dut.cmp.value = 0
        self.dut.rst_n.value = 1
        self.release_ns = get_sim_time("ns")
        self.edges = []

    async def run_to_done(self, limit=MAX_CYCLES):
        for _ in range(limit):
            await FallingEdge(self.dut.clk)
            if self.edges and self.edges[-1][1]["done"] == 1:
                break
        done_edges = len(self.edges)
        for _ in range(HOLD_CYCLES):
            await FallingEdge(self.dut.clk)
        return done_edges

    async def start(self, log, label, plant=None, forced=None, test_en=0, code_in=0):
        self.plant, self.forced = plant, forced
        self.dut.test_en.value = test_en
        self.dut.code_in.value = code_in
        check_reset(log, label, await self.assert_reset())
        await self.release()
        if test_en:
            # code_in is read at the first edge only, so it is turned over after it
            await FallingEdge(self.dut.clk)
            self.dut.code_in.value = code_in ^ 0b111111

    async def search(self, log, label, **options):
        await self.start(log, label, **options)
        return await self.finish(log, label)

    async def finish(self, log, label):
        done_edges = await self.run_to_done()
        record = Record(self.release_ns, self.edges, done_edges)
        risen = record.done_us is not None
        if log.check(risen, f"{label}: done rose within {MAX_CYCLES} cycles" + ("" if risen else f" ({record.error})")):
            final = record.edges[record.done_edges - 1][1]
            wrong = [differences(final, FINISHED_VALUES)]
            if any(outputs != final for _, outputs in record.edges[record.done_edges:]):
                wrong.append(f"outputs change in the {HOLD_CYCLES} cycles after done")
            wrong = "; ".join(text for text in wrong if text)
            log.check(not wrong, f"{label}: code {final['code']} held after done with sq, tune and cmp_clk low"
                      + (f" ({wrong})" if wrong else ""))
        return record


class Record:
    def __init__(self, release_ns, edges, done_edges):
        self.edges, self.done_edges = edges, done_edges
        self.error = None
        try:
            samples = [(time, outputs["done"]) for time, outputs in edges[:done_edges]]
            self.done_us = results.done_time_us(release_ns, samples)
        except results.ResultError as error:
            self.done_us, self.error = None, str(error)

    @property
    def code(self):
        return self.edges[self.done_edges - 1][1]["code"] if self.done_us is not None else None

    @property
    def visited(self):
        return results.runs([outputs["code"] for _, outputs in self.edges[:self.done_edges]])


def check_reset(log, label, seen):
    wrong = [differences(outputs, RESET_VALUES) for outputs in seen]
    wrong = [text for text in wrong if text]
    log.check(not wrong, f"{label}: outputs at reset values while rst_n is low" + (f" ({wrong[0]})" if wrong else ""))


def predicted_steps(prediction):
    return results.runs([code for code, _ in prediction.steps] + [prediction.code])


def check_against_model(log, label, record, prediction):
    if record.done_us is None:
        log.check(False, f"{label}: no code to compare with the model's {prediction.code}")
        return
    log.check(record.code == prediction.code, f"{label}: code {record.code} against the model's {prediction.code}")
    log.check(record.visited == predicted_steps(prediction),
              f"{label}: codes visited {record.visited} against the model's {predicted_steps(prediction)}")
    log.check(math.isclose(record.done_us, prediction.done_us, abs_tol=1e-3),
              f"{label}: done at {record.done_us:.3f} us against the model's {prediction.done_us:.3f} us")


def check_done_time(log, label, record):
    done_us = record.done_us if record.done_us is not None else math.inf
    log.check(done_us <= DONE_LIMIT_US, f"{label}: done at {done_us:.3f} us, limit {DONE_LIMIT_US} us")
    log.done(label, done_us)


def decision_edges(step):
    """Rising edges from release to the sixth edge of step's decision window."""
    return WAIT_CYCLES + (step - 1) * (SETTLE_CYCLES + DECIDE_CYCLES) + SETTLE_CYCLES + 6


@cocotb.test()
async def full_search(dut):
    log = log_for("full_search")
    harness = Harness(dut)
    for case in plants.load().values():
        if case.expect is not None:
            continue
        prediction = search(case.plant())
        record = await harness.search(log, case.name, plant=case.plant())
        check_against_model(log, case.name, record, prediction)
        check_done_time(log, case.name, record)
    log.end()


@cocotb.test()
async def test_mode(dut):
    log = log_for("test_mode")
    harness = Harness(dut)
    case = plants.load()["tt"]
    for code_in in range(64):
        label = f"code_in_{code_in}"
        prediction = search(case.plant(), test_en=True, code_in=code_in)
        record = await harness.search(log, label, plant=case.plant(), test_en=1, code_in=code_in)
        check_against_model(log, label, record, prediction)
        upper = {outputs["code"] >> 2 for _, outputs in record.edges if outputs["code"] is not None}
        log.check(upper == {code_in >> 2} and all(outputs["code"] is not None for _, outputs in record.edges),
                  f"{label}: bits 5 to 2 stay {code_in >> 2} from the first edge on (seen {sorted(upper)})")
    log.end()


@cocotb.test()
async def mid_search_reset(dut):
    log = log_for("mid_search_reset")
    harness = Harness(dut)
    cases = plants.load()
    for name, step in (("tt", 3), ("fast_hot", 6)):
        label = f"{name}_reset_in_step_{step}"
        prediction = search(cases[name].plant())
        await harness.start(log, f"{label}_start", plant=cases[name].plant())
        for _ in range(decision_edges(step)):
            await FallingEdge(dut.clk)
        await Timer(40, unit="ns")
        code = harness.outputs()["code"]
        expected = prediction.steps[step - 1][0]
        log.check(code == expected and harness.outputs()["done"] == 0,
                  f"{label}: reset lands in step {step}'s decision at code {code} (model {expected})")

        # the filter keeps its state across rst_n, only the logic restarts
        check_reset(log, label, await harness.assert_reset())
        await harness.release(fresh=False)
        record = await harness.finish(log, label)
        check_against_model(log, label, record, prediction)
        check_done_time(log, label, record)
    log.end()


@cocotb.test()
async def vote_signs(dut):
    log = log_for("vote_signs")
    harness = Harness(dut)
    for case in plants.load().values():
        if case.expect is None:
            continue
        prediction = search(case.plant())
        log.check(prediction.code == case.expect,
                  f"{case.name}: the model ends at {prediction.code}, expected {case.expect}")
        record = await harness.search(log, case.name, plant=case.plant())
        log.check(record.code == case.expect, f"{case.name}: code {record.code}, expected {case.expect}")
        check_against_model(log, case.name, record, prediction)
        check_done_time(log, case.name, record)
    for forced, expect in (("sq", 0), ("inverse", 63)):
        label = f"cmp_follows_{forced}"
        record = await harness.search(log, label, forced=forced)
        log.check(record.code == expect, f"{label}: code {record.code}, expected {expect}")
        check_done_time(log, label, record)
    log.end()
