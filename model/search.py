"""The tuner's search, cycle by cycle as rtl/tuner.sv runs it, against a Plant."""

from dataclasses import dataclass, field

from model.plant import CLK_PERIOD_S

WAIT_CYCLES = 64
SETTLE_CYCLES = 24
DECIDE_CYCLES = 16
FIRST_EDGE_S = 125e-9


@dataclass
class Search:
    code: int
    done_us: float
    steps: list = field(default_factory=list)


def search(plant, test_en=False, code_in=0, max_cycles=1000):
    """Run from reset release to done; steps holds (trial code, vote sum) for each decision."""
    plant.reset()
    phase, count, odd = "wait", 0, 0
    trial, total, code = 0b100000, 0, 0b100000
    sq, tune, cmp_clk, done = 0, 1, 0, 0
    steps = []

    for cycle in range(max_cycles):
        # registers at the rising edge, from the values before it
        n_odd, n_sq, n_cmp_clk, n_count = 1 - odd, sq ^ odd, odd, (count + 1) % 64
        n_phase, n_trial, n_total, n_code = phase, trial, total, code
        n_tune, n_done = tune, done

        if phase == "wait":
            if count == 0 and test_en:
                n_code = (code_in & 0b111100) | 0b10
                n_trial = 0b10
            if count == WAIT_CYCLES - 1:
                n_phase, n_count = "settle", 0
        elif phase == "settle":
            if count == SETTLE_CYCLES - 1:
                n_phase, n_count, n_total = "decide", 0, 0
        elif phase == "decide":
            if not odd:
                n_total = total + (1 if plant.cmp == sq else -1)
            if count == DECIDE_CYCLES - 1:
                n_count = 0
                # a sum of zero counts as above, as in the logic
                resolved = code & ~trial if total >= 0 else code
                steps.append((code, total))
                if trial & 1:
                    n_code, n_phase = resolved, "finished"
                    n_sq, n_tune, n_cmp_clk, n_done = 0, 0, 0, 1
                else:
                    n_code, n_trial, n_phase = resolved | trial >> 1, trial >> 1, "settle"

        if phase == "finished":
            break

        phase, count, odd, trial, total, code = n_phase, n_count, n_odd, n_trial, n_total, n_code
        rose = cmp_clk == 0 and n_cmp_clk == 1
        sq, tune, cmp_clk, done = n_sq, n_tune, n_cmp_clk, n_done
        if done:
            return Search(code, (FIRST_EDGE_S + cycle * CLK_PERIOD_S) * 1e6, steps)
        plant.clock(code, sq, tune, rose)

    raise RuntimeError(f"no done within {max_cycles} clk cycles")
