# Tests of the ring check on layouts drawn by tests/cases/ring_cases.py

import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import ring_cases  # noqa: E402
from check_harness import Harness  # noqa: E402

CHECK = os.path.join(ROOT, "checks", "ring_check.py")
OPEN_RING = "tap diffusion is not a closed loop"

harness = Harness(CHECK)
expect = harness.expect


def main():
    with tempfile.TemporaryDirectory() as folder:
        cases = ring_cases.write_cases(folder)
        path = {name: case[0] for name, case in cases.items()}

        # The clean ring's hole is the device extent (0, -180) to (2000,
        # 1180) grown by 600 on every side, 3200 by 2560 nm.
        expect("clean", [path["clean"]], "pass",
               ["ring 1 closed", "hole (-0.600, -0.780) to (2.600, 1.780) um", "enclosed area 8.192000 um2",
                "2 of 2 device shapes inside", "ring check PASS"])

        # The right side, with its corner, is gone, so what is left is a U
        # from (-0.9, -1.08) to (2.9, 2.08).
        expect("segment_missing", [path["segment_missing"]], "fail",
               [f"ring 1 open: (-0.900, -1.080) to (2.900, 2.080) um, {OPEN_RING}", "ring check FAIL",
                "device outside every closed ring"])

        expect("ends_overlap_one_step", [path["ends_overlap"]], "pass", ["ring 1 closed", "ring check PASS"])
        expect("ends_apart_one_step", [path["ends_apart"]], "fail", [OPEN_RING, "ring check FAIL"])

        # The right ring (device at x = 6 um) lacks its top side, whichever
        # ring was drawn first.
        for name in ("two_broken_first", "two_broken_second"):
            expect(name, [path[name]], "fail",
                   ["ring 1 closed: (-0.900, -1.080) to (2.900, 2.080) um",
                    f"ring 2 open: (5.100, -1.080) to (8.900, 2.080) um, {OPEN_RING}",
                    "device outside every closed ring: GatPoly at (6.900, -0.180) to (7.100, 1.180) um",
                    "1 closed and 1 open rings"])

        expect("nested_inner_open", [path["nested_inner_open"]], "fail",
               ["ring 1 closed", f"ring 2 open: (-0.900, -1.080) to (2.900, 2.080) um, {OPEN_RING}",
                "2 of 2 device shapes inside a closed ring", "ring check FAIL"])
        expect("device_outside", [path["device_outside"]], "fail",
               ["ring 1 closed", "device outside every closed ring: GatPoly at (5.900, -0.180) to (6.100, 1.180) um",
                "device outside every closed ring: device Activ at (5.000, 0.000) to (7.000, 1.000) um"])
        expect("resistor_outside", [path["resistor_outside"]], "fail",
               ["ring 1 closed", "device outside every closed ring: PolyRes at (5.000, 0.000) to (5.500, 3.000) um"])
        expect("no_ring", [path["no_ring"]], "fail", ["no tap ring", "ring check FAIL"])
        expect("no_device", [path["no_device"]], "fail", ["ring 1 closed", "no device shapes", "ring check FAIL"])
        expect("metal_cut", [path["metal_cut"]], "fail",
               ["Metal1 over the tap diffusion is not a closed loop", "ring check FAIL"])

        # Contact edges 1000 nm apart are within 0.5 um of a contact
        # everywhere, and 1005 nm leave a 5 nm stretch between 0.58 and
        # 0.585 um.
        expect("contact_gap_limit", [path["contact_gap_limit"]], "pass", ["ring 1 closed"])
        expect("contact_gap_over", [path["contact_gap_over"]], "fail",
               ["no contact within 0.5 um of (0.580, -1.060) to (0.585, -0.800) um"])

        expect("contact_gap_across_hole", [path["contact_gap_across_hole"]], "fail",
               ["no contact within 0.5 um of (0.780, -0.380) to (0.880, -0.120) um"])

        # Inputs that cannot be checked
        expect("two_tops_unnamed", [path["two_tops"]], "fail",
               [path["two_tops"], "2 top cells (clean_a, clean_b), name one with --cell"], ["PASS"])
        expect("two_tops_named", [path["two_tops"], "--cell", "clean_a"], "pass", ["clean_a: ring check PASS"])
        expect("missing_cell", [path["clean"], "--cell", "absent"], "fail", [path["clean"], "has no cell absent"],
               ["PASS"])
        missing = os.path.join(folder, "absent.gds")
        expect("missing_gds", [missing], "fail", [missing, "no such GDS file"], ["PASS"])
        expect("garbled_random", [path["random"]], "fail", [path["random"], "not a GDS file"], ["PASS"])
        expect("garbled_truncated", [path["truncated"]], "fail", [path["truncated"], "cannot be read"], ["PASS"])
        expect("garbled_empty", [path["empty"]], "fail", [path["empty"], "not a GDS file"], ["PASS"])
        expect("no_arguments", [], "fail")

        # Cells of a configuration, one of them missing or broken
        def config(name, cells):
            file_name = os.path.join(folder, f"{name}.toml")
            with open(file_name, "w") as stream:
                stream.write("[library]\ncells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]\n")
            return ["--config", file_name, "--gds-dir", folder]

        expect("config_clean", config("good", ["clean", "ends_overlap"]), "pass", ["rings: 2 passed, 0 failed"])
        expect("config_missing_cell", config("missing", ["clean", "absent"]), "fail",
               ["clean: ring check PASS", "no such GDS file", "rings: 1 passed, 1 failed"])
        expect("config_broken_first", config("broken", ["segment_missing", "clean"]), "fail",
               [OPEN_RING, "clean: ring check PASS", "rings: 1 passed, 1 failed"])
        expect("config_no_cells", config("empty", []), "fail", ["is not a list of cell names"])
        expect("config_missing", ["--config", os.path.join(folder, "absent.toml")], "fail",
               ["absent.toml: cannot be read"])

    # m_tail as built by make. Its row runs on y = 0 to 2000 with the buses
    # S, D1, D2, D3 under it at y = -420 - 450 i, and the lowest Metal1
    # landing reaches 150 under D3, to -1920. The D1 gate bus sits at 2000
    # + 560 + 120 = 2680 and its landing reaches 2830. In x the Metal2
    # buses start at -100, and the actives end at 19850, so the trunks of
    # D1, D2, D3 and S sit at 19850 + 600 + 120 = 20570 plus 450 each, and
    # the last bus runs 150 past the S trunk at 21920, to 22070. The ring
    # keeps 600 from all that, so its hole is x = -700 to 22670 and y =
    # -2520 to 3430, and 23370 nm * 5950 nm = 139.0515 um2.
    m_tail = os.path.join(ROOT, "build", "gds", "m_tail.gds")
    expect("m_tail_area", [m_tail], "pass",
           ["hole (-0.700, -2.520) to (22.670, 3.430) um", "enclosed area 139.051500 um2", "ring check PASS"])

    return harness.finish()


if __name__ == "__main__":
    sys.exit(main())
