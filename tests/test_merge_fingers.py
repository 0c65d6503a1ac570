"""Finger merge tests"""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402
from scratch_files import FileTestCase  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"

# A pair and its tail in a subcircuit one level down, as the stage holds the OTA
SCHEMATIC = f"""* stage
.subckt stage inp inn outp outn vss
xamp inp inn outp outn vss amp
.ends stage
.subckt amp inp inn outp outn vss
xinp outn inp tail vss {NFET} l=1 w=8 nf=2 ad=1 as=1 pd=1 ps=1
xinn outp inn tail vss {NFET} l=1 w=8 nf=2 ad=1 as=1 pd=1 ps=1
xtail tail inp vss vss {NFET} l=2 w=3 ad=1 as=1 pd=1 ps=1
.ends amp
"""

# Magic's netlist: each finger its own transistor, the second one flipped,
# a dummy finger on the tail, one with every terminal on vss and one wire
# capacitor
EXTRACTED = f"""* stage, extracted by Magic
.subckt stage inp inn outp outn vss
X0 outn inp xamp_tail vss {NFET} ad=0.5 pd=3 as=0.25 ps=2 w=4 l=1
X1 xamp_tail inp outn vss {NFET} ad=0.25 pd=2 as=0.75 ps=4 w=4 l=1
X2 outp inn xamp_tail vss {NFET} ad=0.5 pd=3 as=0.5 ps=3 w=4 l=1
X3 outp inn xamp_tail vss {NFET} ad=0.5 pd=3 as=0.5 ps=3 w=4 l=1
X4 xamp_tail inp vss vss {NFET} ad=0.4 pd=2 as=0.4 ps=2 w=3 l=2
X5 xamp_tail xamp_tail xamp_tail vss {NFET} ad=0.3 pd=2 as=0.1 ps=1 w=4 l=1
X6 vss vss vss vss {NFET} ad=0.3 pd=2 as=0.1 ps=1 w=4 l=1
Cw0 outp outn 1e-15
.ends stage
"""


def devices(text):
    """Merged MOSFET lines by name, as dictionaries of nets and parameters."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and NFET in fields:
            parameters = dict(field.split("=") for field in fields if "=" in field)
            found[fields[0]] = {"nets": fields[1:5], **{key: float(value) for key, value in parameters.items()}}
    return found


class Merge(FileTestCase):
    suffix = ".spice"

    def merge(self, extracted=EXTRACTED, schematic=SCHEMATIC):
        return merge_fingers.merge(self.write(extracted), [self.write(schematic)], "stage")

    def test_fingers_become_one_device_each(self):
        text, summary = self.merge()
        found = devices(text)
        print(f"merge test: {summary}")
        self.assertEqual(sorted(found), ["xamp_xinn", "xamp_xinp", "xamp_xtail", "xdummy1"])
        self.assertEqual(found["xamp_xinp"]["nf"], 2)
        self.assertEqual(found["xamp_xinp"]["w"], 8)
        self.assertEqual(found["xamp_xtail"]["nf"], 1)
        self.assertNotIn(" m=", text)

    def test_schematic_orientation_and_junctions(self):
        found = devices(self.merge()[0])
        # X1 is flipped: its source area lands on outn, the merged drain
        self.assertEqual(found["xamp_xinp"]["nets"], ["outn", "inp", "xamp_tail", "vss"])
        self.assertAlmostEqual(found["xamp_xinp"]["ad"], 1.25)
        self.assertAlmostEqual(found["xamp_xinp"]["as"], 0.5)
        self.assertAlmostEqual(found["xamp_xinp"]["pd"], 7)
        self.assertAlmostEqual(found["xamp_xinp"]["ps"], 4)

    def test_shorted_dummy_dropped(self):
        text = self.merge()[0]
        self.assertNotIn("vss vss vss vss", text)

    def test_dummy_keeps_its_junction_once(self):
        found = devices(self.merge()[0])
        self.assertAlmostEqual(found["xdummy1"]["ad"] + found["xdummy1"]["as"], 0.4)

    def test_other_elements_kept(self):
        text = self.merge()[0]
        self.assertIn("Cw0 outp outn 1e-15", text)
        self.assertTrue(text.rstrip().endswith(".ends stage"))

    def test_devices_sharing_nets_fail(self):
        # Two schematic devices on the same nets would share one mismatch draw
        schematic = SCHEMATIC.replace("xinn outp inn tail", "xinn outn inp tail")
        with self.assertRaises(NetlistError):
            self.merge(schematic=schematic)

    def test_missing_finger_fails(self):
        extracted = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X3"))
        with self.assertRaises(NetlistError):
            self.merge(extracted=extracted)

    def test_width_mismatch_fails(self):
        with self.assertRaises(NetlistError):
            self.merge(extracted=EXTRACTED.replace("ps=3 w=4 l=1\nX3", "ps=3 w=5 l=1\nX3"))

    def test_device_without_schematic_fails(self):
        extra = f"X9 outp inp vss vss {NFET} ad=1 pd=1 as=1 ps=1 w=1 l=1\n.ends stage"
        with self.assertRaises(NetlistError):
            self.merge(extracted=EXTRACTED.replace(".ends stage", extra))

    def test_other_ports_fail(self):
        with self.assertRaises(NetlistError):
            self.merge(extracted=EXTRACTED.replace(".subckt stage inp inn", ".subckt stage inn inp"))

    def test_garbled_width_fails(self):
        with self.assertRaises(NetlistError):
            self.merge(extracted=EXTRACTED.replace("w=3 l=2", "w=x l=2"))


if __name__ == "__main__":
    unittest.main()
