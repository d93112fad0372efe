import importlib.util
import os

import klayout.db as db

from hopin.bench import ROOT

spec = importlib.util.spec_from_file_location("biquad_layout", os.path.join(ROOT, "layout", "biquad.py"))
biquad_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(biquad_layout)


def drawn_core():
    layout = db.Layout()
    layout.dbu = 0.001
    subckts = biquad_layout.read_netlists()
    biquad_layout.core(layout, biquad_layout.flatten(subckts), subckts["biquad"])
    top = layout.top_cell()

    def region(number, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(number, datatype)))
    return region


# The sky130 rule licon.15 (nitride poly cut encloses every contact on poly by 0.1 um) is in
# the kit's rule manual but not in the kit's KLayout deck that signoff's DRC runs, so this
# stands in for that one rule on the drawn core.
def test_nitride_cut_encloses_every_poly_contact_by_a_tenth_of_a_micron():
    region = drawn_core()
    licon, poly, npc = region(66, 44), region(66, 20), region(95, 20)
    on_poly = (licon & poly) - (region(65, 20) + region(65, 44))
    assert on_poly.count() > 0
    assert (on_poly - npc).is_empty()
    short = npc.enclosing_check(on_poly, 100, False, db.Metrics.Euclidian)
    assert short.count() == 0, [str(pair.first) for pair in list(short.each())[:3]]
