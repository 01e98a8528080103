# Tests of the ties check on layouts drawn by tests/cases/ties_cases.py

import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import ties_cases  # noqa: E402
from check_harness import Harness  # noqa: E402

CHECK = os.path.join(ROOT, "checks", "ties_check.py")

# Rings of the three parts in the top cell, in um
MN9 = "ptap at (-0.900, -1.080) to (2.900, 2.080) um, in ldo_mn9"
MN11 = "ptap at (5.100, -1.080) to (8.900, 2.080) um, in ldo_mn11"
BIAS_N = "ptap at (11.100, -1.080) to (14.900, 2.080) um, in ldo_bias_n"
SHIELD = "shield on Metal2 at (18.000, 0.000) to (22.000, 4.000) um, in c_array"

harness = Harness(CHECK)
report = harness.report
expect = harness.expect


def main():
    with tempfile.TemporaryDirectory() as folder:
        path = ties_cases.write_cases(folder)
        tied = [f"ldo_bias: tied to VSS: {item}" for item in (MN9, MN11, BIAS_N)]
        untied = [f"ldo_bias: not tied to VSS: {item}" for item in (MN9, MN11, BIAS_N)]

        output = expect("all_tied", [path["all_tied"]], "pass",
                        ["ldo_bias: pin VSS on Metal4 at (-1.000, -2.750) um", *tied,
                         "ldo_bias: ties check PASS, 3 of 3 items tied to VSS", "ties: 1 passed, 0 failed"],
                        ["not tied"])

        # Three rings drawn, so three lines of reached items
        reached = [line for line in output.splitlines() if ": tied to VSS: " in line]
        report("all_tied_hand_count", len(reached) == len(ties_cases.PARTS),
               f"{len(reached)} tied lines for {len(ties_cases.PARTS)} rings:\n{output}")

        expect("one_unhooked", [path["one_unhooked"]], "fail",
               [tied[0], untied[1], tied[2], "ties check FAIL, 2 of 3 items tied to VSS", "ties: 0 passed, 1 failed"],
               [untied[0], untied[2], "PASS"])

        for name in ("two_unhooked_first", "two_unhooked_second"):
            expect(name, [path[name]], "fail",
                   [untied[0], tied[1], untied[2], "ties check FAIL, 1 of 3 items tied to VSS"], [untied[1]])

        expect("via2_missing", [path["via2_missing"]], "fail", [tied[0], untied[1], tied[2]], [untied[0], untied[2]])
        expect("no_contacts", [path["no_contacts"]], "fail", [untied[1]], [untied[0], untied[2]])

        # A via that only touches the rail joins nothing, 1 nm of overlap does
        expect("via3_touching", [path["via3_touching"]], "fail", [untied[1], "ties check FAIL"])
        expect("via3_overlap_1nm", [path["via3_overlap_1nm"]], "pass", [tied[1], "ties check PASS"])

        expect("through_metal", [path["through_metal"]], "pass", tied + ["3 of 3 items tied"])

        # The gate splits the bridge, so the middle ring and the bridge's
        # right half, from x = 4.1 um, are a piece of their own
        expect("gate_bridge", [path["gate_bridge"]], "fail",
               ["tied to VSS: ptap at (-0.900, -1.080) to (3.900, 2.080) um, in no subcell of ldo_bias",
                "not tied to VSS: ptap at (4.100, -1.080) to (8.900, 2.080) um, in no subcell of ldo_bias",
                tied[2], "2 of 3 items tied"])

        expect("ntap_unhooked", [path["ntap_unhooked"]], "pass",
               [tied[0], tied[1], "ties check PASS, 2 of 2 items tied to VSS"], ["(11.100, -1.080)"])

        expect("shield_tied", [path["shield_tied"]], "pass",
               [f"tied to VSS: {SHIELD}", "ties check PASS, 4 of 4 items tied to VSS"])
        expect("shield_unhooked", [path["shield_unhooked"]], "fail",
               [f"not tied to VSS: {SHIELD}", *tied, "ties check FAIL, 3 of 4 items tied to VSS"])

        # Metal2 that meets the MIM at an edge is no shield, 1 nm under it is
        expect("mim_beside", [path["mim_beside"]], "pass", ["3 of 3 items tied"], ["shield"])
        expect("mim_over_1nm", [path["mim_over_1nm"]], "fail", [f"not tied to VSS: {SHIELD}"])

        expect("pin_on_edge", [path["pin_on_edge"]], "pass",
               ["pin VSS on Metal4 at (-1.500, -2.750) um", "ties check PASS"])
        expect("pin_off_metal", [path["pin_off_metal"]], "fail",
               [path["pin_off_metal"], "text VSS at (-1.501, -2.750) um on 50/25 lies on no Metal4",
                "ties: 0 passed, 1 failed"], ["PASS"])
        expect("pin_on_metal1", [path["pin_on_metal1"]], "pass",
               ["pin VSS on Metal1 at (1.000, -0.930) um", *tied, "ties check PASS"])
        expect("pin_on_topmetal2", [path["pin_on_topmetal2"]], "pass",
               ["pin VSS on TopMetal2 at (22.500, -2.750) um", *tied, "ties check PASS"])
        expect("topvia1_missing", [path["topvia1_missing"]], "fail",
               [*untied, "ties check FAIL, 0 of 3 items tied to VSS"])
        expect("other_net", [path["all_tied"], "--net", "VDD"], "fail",
               ["pin VDD on Metal4 at (-1.000, 3.250) um", "not tied to VDD: " + MN9,
                "ties check FAIL, 0 of 3 items tied to VDD"])

        expect("no_vss_text", [path["no_vss_text"]], "fail",
               [path["no_vss_text"], "cell ldo_bias has no text VSS"], ["PASS", "subcells"])
        expect("vss_text_in_part", [path["vss_text_in_part"]], "fail",
               ["cell ldo_bias has no text VSS", "only in subcells ldo_mn9"], ["PASS"])
        expect("no_items", [path["no_items"]], "fail",
               ["nothing to judge: no ptap", "and no shield", "ties check FAIL"], ["PASS"])

        expect("ring_in_top", [path["ring_in_top"]], "fail",
               ["not tied to VSS: ptap at (11.100, -1.080) to (14.900, 2.080) um, in no subcell of ldo_bias"])
        expect("array_half_hooked", [path["array_half_hooked"]], "fail",
               [tied[0], tied[1], "not tied to VSS: ptap at (11.100, -1.080) to (14.900, 2.080) um, in ldo_mn11"])

        # The frame's placed box holds the middle ring too, but is larger
        for name in ("frame_first", "frame_last"):
            expect(name, [path[name]], "fail", [untied[1]], ["in ldo_frame"])

        # Inputs that cannot be checked
        expect("two_tops_unnamed", [path["two_tops"]], "fail",
               [path["two_tops"], "2 top cells (ldo_bias, ldo_spare), name one with --cell"], ["PASS"])
        expect("two_tops_named", [path["two_tops"], "--cell", "ldo_bias"], "pass", ["ldo_bias: ties check PASS"])
        expect("missing_cell", [path["all_tied"], "--cell", "absent"], "fail",
               [path["all_tied"], "has no cell absent"], ["PASS"])
        missing = os.path.join(folder, "absent.gds")
        expect("missing_gds", [missing], "fail", [missing, "no such GDS file", "ties: 0 passed, 1 failed"], ["PASS"])
        expect("text_file", [path["text_file"]], "fail", [path["text_file"], "not a GDS file"], ["PASS"])
        expect("garbled_truncated", [path["truncated"]], "fail", [path["truncated"], "cannot be read"], ["PASS"])
        expect("garbled_empty", [path["empty"]], "fail", [path["empty"], "not a GDS file"], ["PASS"])
        expect("no_arguments", [], "fail", ["required"])

        # Several files in one call, the failing one in both places
        expect("files_both_tied", [path["all_tied"], path["ntap_unhooked"]], "pass", ["ties: 2 passed, 0 failed"])
        expect("files_failing_last", [path["all_tied"], path["one_unhooked"]], "fail", ["ties: 1 passed, 1 failed"])
        expect("files_failing_first", [path["one_unhooked"], path["all_tied"]], "fail", ["ties: 1 passed, 1 failed"])
        expect("files_one_missing", [missing, path["all_tied"]], "fail",
               ["no such GDS file", "ldo_bias: ties check PASS", "ties: 1 passed, 1 failed"])

    return harness.finish()


if __name__ == "__main__":
    sys.exit(main())
