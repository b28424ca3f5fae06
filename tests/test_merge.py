"""Unit tests for the parallel device merge."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from decimal import Decimal

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))

from merge import MergeError, main, merge, number_value  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def merged_lines(name):
    text, tally = merge(read_case(name))
    return text.splitlines(), tally


class FingerTest(unittest.TestCase):

    def setUp(self):
        self.lines, self.tally = merged_lines("merge_fingers.spice")

    def test_eight_fingers_become_one(self):
        self.assertIn("X0 OUTP INP TAIL VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u m=8",
                      self.lines)
        for name in ("X1", "X3", "X4", "X5", "X6", "X7", "X8"):
            self.assertFalse(any(line.startswith(name + " ") for line in self.lines), name)

    def test_other_nets_stay_apart(self):
        self.assertIn("X2 OUTN INN TAIL VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u",
                      self.lines)

    def test_dummies_merge_by_their_junctions(self):
        self.assertIn("X9 TAIL TAIL TAIL VSS sg13_hv_nmos ad=1.9p pd=10.38u as=33.8p ps=234.5u w=10u l=1u",
                      self.lines)
        self.assertIn("X10 TAIL TAIL TAIL VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=1u m=2",
                      self.lines)

    def test_ports_and_capacitors_kept(self):
        original = read_case("merge_fingers.spice").splitlines()
        self.assertIn(".subckt pair OUTP OUTN INP INN TAIL VSS", self.lines)
        kept = [line for line in original if line.startswith("Cw")]
        self.assertEqual([line for line in self.lines if line.startswith("Cw")], kept)
        self.assertEqual(self.lines[-1], ".ends pair")

    def test_tally(self):
        self.assertEqual(self.tally, {"sg13_hv_nmos": (12, 4)})

    def test_merging_twice_changes_nothing(self):
        once = "\n".join(self.lines) + "\n"
        twice, tally = merge(once)
        start = self.lines.index(".subckt pair OUTP OUTN INP INN TAIL VSS")
        self.assertEqual(twice.splitlines()[start + 1:], self.lines[start:])
        self.assertEqual(tally, self.tally)


class CouplingTest(unittest.TestCase):

    def setUp(self):
        self.lines, _ = merged_lines("merge_couplings.spice")

    def test_large_coupling_kept(self):
        self.assertIn("Cw2 A C 2.5f", self.lines)

    def test_small_couplings_go_to_ground_at_both_ends(self):
        grounded = {line.split()[1]: Decimal(line.split()[3]) for line in self.lines if line.startswith("Cground")}
        self.assertEqual(grounded, {"A": Decimal("4e-16"), "B": Decimal("1e-15"), "C": Decimal("6e-16")})
        self.assertTrue(all(line.split()[2] == "VSS" for line in self.lines if line.startswith("Cground")))
        self.assertFalse(any(line.startswith(("Cw0 ", "Cw1 ")) for line in self.lines))

    def test_capacitors_to_ground_kept(self):
        self.assertIn("Cw3 A VSS 0.2f", self.lines)
        self.assertIn("Cw4 B 0 0.3f", self.lines)

    def test_garbled_value_fails(self):
        with self.assertRaises(MergeError):
            merge(read_case("merge_couplings.spice").replace("0.4f", "four"))


class ChainTest(unittest.TestCase):

    def setUp(self):
        self.lines, _ = merged_lines("merge_chain.spice")

    def test_chain_becomes_one_segment(self):
        self.assertIn("X0 A B VSS rhigh w=0.5u l=510u", self.lines)
        self.assertFalse(any(line.startswith(("X1 ", "X2 ")) for line in self.lines))

    def test_short_segments_keep_their_heads(self):
        text = read_case("merge_chain.spice").replace("l=170u", "l=0.5u")
        lines = merge(text)[0].splitlines()
        self.assertTrue(any(line.startswith("X1 ") for line in lines))

    def test_segment_on_a_port_stays(self):
        self.assertIn("X3 B C VSS rppd w=1u l=15.2u", self.lines)

    def test_inner_capacitors_move_to_the_ends(self):
        caps = [line.split() for line in self.lines if line.startswith("C")]
        nets = {net for fields in caps for net in fields[1:3]}
        self.assertFalse(nets & {"n1", "n2"})
        to_ground = sum(Decimal(fields[3]) for fields in caps if "VSS" in fields[1:3])
        self.assertEqual(to_ground, Decimal("2e-15"))
        between = sum(Decimal(fields[3]) for fields in caps if set(fields[1:3]) == {"A", "B"})
        self.assertEqual(between, Decimal("1.35e-15"))


class JunctionTest(unittest.TestCase):

    def setUp(self):
        self.lines, self.tally = merged_lines("merge_junctions.spice")

    def test_swapped_drain_and_source_merge(self):
        self.assertIn("X0 D G S B sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u m=5", self.lines)
        self.assertFalse(any(line.startswith(("X1 ", "X4 ")) for line in self.lines))

    def test_zero_source_area_keeps_orientation(self):
        # The kit fills in all four junction values when as is zero, so X2 and X3 differ
        self.assertIn("X2 D G S B sg13_hv_pmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=0.5u", self.lines)
        self.assertIn("X3 S G D B sg13_hv_pmos ad=0 pd=0 as=3.4p ps=20.68u w=10u l=0.5u", self.lines)

    def test_other_length_stays_apart(self):
        self.assertIn("X5 D G S B sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u", self.lines)

    def test_capacitor_plates_do_not_swap(self):
        self.assertIn("X6 D S cap_cmim w=10u l=10u m=2", self.lines)
        self.assertIn("X7 S D cap_cmim w=10u l=10u", self.lines)

    def test_tally(self):
        self.assertEqual(self.tally, {"sg13_hv_pmos": (8, 4), "cap_cmim": (3, 2)})


class NumberTest(unittest.TestCase):

    def test_suffixes(self):
        self.assertEqual(number_value("1.9p"), number_value("1.9e-12"))
        self.assertEqual(number_value("0.63356m"), Decimal("633.56e-6"))
        self.assertEqual(number_value("10meg"), Decimal("1e7"))
        self.assertEqual(number_value("10uF"), Decimal("1e-5"))
        self.assertIsNone(number_value("{w}"))


class ErrorTest(unittest.TestCase):

    def test_empty(self):
        with self.assertRaisesRegex(MergeError, "no .subckt"):
            merge(read_case("merge_empty.spice"))

    def test_garbled_parameter(self):
        with self.assertRaisesRegex(MergeError, r"line 4: cannot read parameter 'pd='"):
            merge(read_case("merge_garbled.spice"))

    def test_truncated(self):
        with self.assertRaisesRegex(MergeError, "no .ends"):
            merge(read_case("merge_truncated.spice"))

    def test_bad_lines(self):
        cases = {
            "no device instances": ".subckt a X Y\nCw0 X Y 1f\n.ends a\n",
            "cannot read": ".subckt a X Y\nX0 X Y X Y sg13_hv_nmos w=1u l=1u\n%% X Y\n.ends a\n",
            "has no nets": ".subckt a X Y\nX0 sg13_hv_nmos w=1u\n.ends a\n",
            "has 3 nets": ".subckt a X Y\nX0 X Y X Y sg13_hv_nmos\nX1 X Y X sg13_hv_nmos\n.ends a\n",
            "positive whole number": ".subckt a X Y\nX0 X Y X Y sg13_hv_nmos m=1.5\n.ends a\n",
            "given twice": ".subckt a X Y\nX0 X Y X Y sg13_hv_nmos w=1u W=2u\n.ends a\n",
            "more than one": ".subckt a X Y\n.ends a\n.subckt b X Y\n.ends b\n",
            "nothing to continue": ".subckt a X Y\n\n+ w=1u\n.ends a\n",
        }
        for message, text in cases.items():
            with self.subTest(message=message):
                with self.assertRaisesRegex(MergeError, message):
                    merge(text)


class CommandTest(unittest.TestCase):

    def test_writes_merged_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "merged", "pair.spice")
            with redirect_stdout(io.StringIO()) as printed:
                status = main([os.path.join(CASES, "merge_fingers.spice"), output])
            self.assertEqual(status, 0)
            self.assertIn("sg13_hv_nmos, 12 devices in 4 instances", printed.getvalue())
            with open(output) as handle:
                self.assertEqual(handle.read().splitlines(), merged_lines("merge_fingers.spice")[0])

    def test_garbled_input_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "pair.spice")
            with redirect_stderr(io.StringIO()) as printed:
                status = main([os.path.join(CASES, "merge_garbled.spice"), output])
            self.assertEqual(status, 1)
            self.assertIn("cannot read parameter", printed.getvalue())
            self.assertEqual(os.listdir(folder), [])


if __name__ == "__main__":
    unittest.main()
