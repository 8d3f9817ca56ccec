"""The model from its block benches, its full search, and the whole filter's AC on transistors beside it.

The tuning path is simulated only at the codes that the searches visit."""

import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blocks  # noqa: E402
import measure  # noqa: E402
import search  # noqa: E402
import spice  # noqa: E402
from model.build import Blocks  # noqa: E402
from model.plant import CodeNeeded, UnsolvedCode  # noqa: E402
from model.search import search as run_search  # noqa: E402

FIXED_CODES = blocks.TRANSFER_CODES
# 3 sigma of integrator 2's offset (4.3 mV over the ac bench's ten samples at tt) and the comparator's
# (0.89 mV by its sizing), together
OFFSET_3SIGMA_V = 3 * (4.3e-3 ** 2 + 0.89e-3 ** 2) ** 0.5
FORCED = [(q, offset) for q in (2.4, 3.6) for offset in (-OFFSET_3SIGMA_V, OFFSET_3SIGMA_V)]
STEP_SCALES = (0.5, 1.5)


def simulate_blocks(corner, vcm):
    """The benches that no code choice bears on, one deck at a time within the bench's share, the
    longest first; vcm is the tuning path's at mid-code, for the comparator's inputs."""
    decks = {f"settle_{name}": blocks.settle_deck(corner, name) for name in blocks.SETTLE_DECKS}
    decks.update({"drive": blocks.drive_deck(corner), "comparator": blocks.comparator_deck(corner, vcm),
                  "integrator": blocks.integrator_deck(corner)})
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.share()) as pool:
        runs = {name: pool.submit(spice.run, corner, name, deck) for name, deck in decks.items()}
        results = {name: run.result() for name, run in runs.items()}
    settle = {}
    for name in blocks.SETTLE_DECKS:
        settle.update(blocks.read_settle(results[f"settle_{name}"][1], name))
    return {"integrator": blocks.read_integrator(*results["integrator"]),
            "comparator": blocks.read_comparator(corner, results["comparator"][1], results["drive"][1]),
            "settle": settle}


def test_starts(code, neighbours=True):
    """Test mode from the answer's group, and with neighbours from the groups on either side of it."""
    group = code & ~3
    starts = (group - 4, group, group + 4) if neighbours else (group,)
    return [start for start in starts if 0 <= start <= 63]


def searches(part, table, settling, neighbours=True):
    """Every search of the bench against the plant as simulated so far, and the codes it still needs:
    a visit to a code not simulated yet stops that search, and the end codes are needed too. Test mode
    starts from the neighbouring groups too where neighbours is set."""
    found, needed = {}, set()

    def attempt(key, plant, **options):
        try:
            found[key] = run_search(plant, **options)
        except CodeNeeded as error:
            needed.add(error.code)
        except UnsolvedCode:
            # a test-mode start whose group the model cannot solve is left out; any other search fails
            if key[0] != "test":
                raise

    attempt("unsettled", part.plant(table))
    attempt("settled", part.plant(table, settling=settling))
    for scale in STEP_SCALES:
        attempt(("step", scale), part.plant(table, step_scale=scale, settling=settling))
    for q, offset in FORCED:
        attempt(("forced", q, offset), part.plant(table, q=q, offset_v=offset, settling=settling))
    if "settled" in found:
        for start in test_starts(found["settled"].code, neighbours):
            attempt(("test", start), part.plant(table, settling=settling), test_en=True, code_in=start)
    needed |= {result.code for result in found.values() if not part.simulated[result.code]}
    return found, needed


def tune(corner, neighbours=True):
    """Simulate the tuning path at the fixed codes and the blocks, then the path at every code that a
    search visits, round by round until no search needs another; at most one round a code."""
    tuning = blocks.Tuning(corner)
    try:
        tuning.add(FIXED_CODES)
        others = simulate_blocks(corner, tuning.path["vcm"][blocks.MID_CODE])
        needed = set()
        for _ in range(64):
            tuning.add(needed)
            part = Blocks(unit=tuning.unit(), load_f=search.LOAD_F, temp_c=corner.temp, **others)
            table = part.codes(measure)
            settling = part.settling(table, measure)
            found, needed = searches(part, table, settling, neighbours)
            if not needed:
                return tuning, part, table, settling, found
        raise spice.SimulationError("the searches still asked for codes after 64 rounds")
    finally:
        tuning.close()


def transistor_fo(corner, codes):
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.share()) as pool:
        runs = {code: pool.submit(search.bandpass_at, corner, code, f"filter_{code:02d}") for code in codes}
        return {code: run.result()["fo_hz"] for code, run in runs.items()}


def write_table(corner, table, codes):
    """f_o, Q and gain at the simulated codes; an unsolved code reads nan."""
    rows = ["code fo_hz q gain"] + [f"{code} {table['fo_hz'][code]:.6g} {table['q'][code]:.5g} {table['gain'][code]:.5g}"
                                    for code in codes]
    (corner.folder / "model_codes.txt").write_text("\n".join(rows) + "\n")


def write_steps(corner, settle):
    rows = ["node part before after final_mv error_mv kick_mv tau_us"]
    for node, steps in settle.items():
        for step in steps:
            for index, name in enumerate(blocks.SETTLE_PARTS):
                rows.append(f"{node} {name} {step['before']} {step['after']} {1e3 * step['final_v']:.4f} "
                            f"{1e3 * step['error_v'][index]:.4f} {1e3 * step['kick_v'][index]:.4f} "
                            f"{1e6 * step['tau_s'][index]:.4f}")
    (corner.folder / "model_settle.txt").write_text("\n".join(rows) + "\n")


def agreement_pct(model_fo, transistor):
    """Worst disagreement over the codes that the model could solve."""
    return max(abs(model_fo[code] / fo - 1) * 100 for code, fo in transistor.items() if np.isfinite(model_fo[code]))


def inversions(fo_hz, codes):
    """Steps between consecutive simulated codes where the model's f_o does not rise."""
    values = [fo_hz[code] for code in codes if np.isfinite(fo_hz[code])]
    return int(np.count_nonzero(np.diff(values) <= 0))


def main():
    corner = spice.Corner()
    # a mismatch sample's model is a part like the sample, which the search's error alone judges, so
    # test mode from the neighbouring groups, a check of the model's plant, runs at the corners only
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    tuning, part, table, settling, found = tune(corner, neighbours=not sample)
    codes = tuning.codes
    # a sample's node common modes can run far from vcm at the lowest codes, where f_o may then fall
    unsolved = [c for c in codes if not np.isfinite(table["fo_hz"][c])]

    write_table(corner, table, codes)
    write_steps(corner, part.settle)
    unsettled, code = found["unsettled"], found["settled"].code
    # a mismatch sample's core can find no operating point at the lowest codes, so a sample compares
    # the model with the filter at the model's own code only
    transistor = transistor_fo(corner, [code] if sample else sorted(set(FIXED_CODES) | {code}))

    # test mode from the answer's group and its neighbours: from the group below it must end at
    # that group's top, and from the one above at its bottom
    test_codes = {key[1]: result.code for key, result in found.items() if key[0] == "test"}
    test_error = measure.fo_error_pct(table["fo_hz"][test_codes[code & ~3]])
    wrong_way = sum(1 for start, c in test_codes.items()
                    if (start >> 2 < code >> 2 and c != start | 3) or (start >> 2 > code >> 2 and c != start & ~3))
    steps = {scale: found[("step", scale)].code for scale in STEP_SCALES}
    forced_error = max(measure.fo_error_pct(table["fo_hz"][found[("forced", q, offset)].code]) for q, offset in FORCED)

    print(f"unit_g_us = {1e6 * part.unit['yf'][32].real:.3f}")
    print(f"unit_lag_deg = {np.degrees(np.angle(part.unit['yf'][32])):.3f}")
    print(f"integrator_c_pf = {2e12 * part.integrator['y22'][0].imag / (2 * np.pi * part.frequency[0]):.3f}")
    print(f"vsq_step_mv = {1e3 * part.unit['step'][32]:.2f}")
    print(f"compression = {part.compression(32):.4f}")
    print(f"cubic_ratio = {part.cubic_ratio(code):.3f}")
    print(f"search_compression = {part.search_compression(table, part.square_v())[code]:.4f}")
    print(f"bp_offset_mv = {1e3 * part.integrator['offset_v']:.3f}")
    print(f"cmp_offset_mv = {1e3 * part.comparator['offset_v']:.3f}")
    print(f"cmp_delay_ns = {1e9 * part.comparator['delay_s']:.3f}")
    print(f"sq_delay_ns = {1e9 * part.comparator['drive_delay_s']:.3f}")
    for c in FIXED_CODES:
        if np.isfinite(table["fo_hz"][c]):
            print(f"model_fo_code{c}_mhz = {table['fo_hz'][c] / 1e6:.5f}")
        if c in transistor:
            print(f"transistor_fo_code{c}_mhz = {transistor[c] / 1e6:.5f}")
    print(f"model_fo_inversions = {inversions(table['fo_hz'], codes)}")
    print(f"model_codes_simulated = {len(codes)}")
    print(f"model_tuning_rounds = {tuning.rounds}")
    print(f"model_codes_unsolved = {len(unsolved)}")
    for node in ("hp", "bp", "lp"):
        for index, name in enumerate(blocks.SETTLE_PARTS):
            print(f"cm_step_{node}_{name}_mv_per_code = {1e3 * settling.kick_v_per_code[node][index, code]:.4f}")
            print(f"cm_tau_{node}_{name}_us = {1e6 * settling.tau_s[node][index, code]:.3f}")
            print(f"cm_tau_{node}_{name}_code16_us = {1e6 * settling.tau_s[node][index, 16]:.3f}")
        print(f"cm_sensitivity_{node}_pct_per_mv = {0.1 * settling.sensitivity[node][code]:.4f}")
    print(f"model_code_unsettled = {unsettled.code}")
    print(f"model_fo_unsettled_mhz = {table['fo_hz'][unsettled.code] / 1e6:.5f}")
    print(f"model_code = {code}")
    print(f"model_done_us = {found['settled'].done_us:.3f}")
    print(f"model_fo_mhz = {table['fo_hz'][code] / 1e6:.5f}")
    print(f"transistor_fo_at_model_code_mhz = {transistor[code] / 1e6:.5f}")
    print(f"model_q = {table['q'][code]:.4f}")
    print(f"model_gain = {table['gain'][code]:.4f}")
    print(f"model_hd3_dbc = {part.hd3_dbc(code, table['fo_hz'][code]):.2f}")
    print(f"model_noise_uvrms = {part.noise_uvrms(code):.2f}")
    print(f"model_temp_c = {corner.temp:g}")
    print(f"test_mode_group_worst_pct = {test_error:.4f}")
    print(f"test_mode_direction_failures = {wrong_way}")
    print(f"test_mode_starts = {len(test_codes)}")
    print(f"forced_q_offset_worst_pct = {forced_error:.4f}")
    print(f"code_at_half_step = {steps[0.5]}")
    print(f"code_at_one_and_a_half_step = {steps[1.5]}")
    print(f"fo_trim_err_pct = {measure.fo_error_pct(table['fo_hz'][code]):.4f}")
    if sample:
        print(f"fo_agree_at_code_pct = {agreement_pct(table['fo_hz'], transistor):.4f}")
    else:
        print(f"fo_agree_pct = {agreement_pct(table['fo_hz'], transistor):.4f}")
    spice.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main())
