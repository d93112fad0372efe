import importlib.util
import os

import klayout.db as db

from hopin.bench import ROOT

spec = importlib.util.spec_from_file_location("biquad_layout", os.path.join(ROOT, "layout", "biquad.py"))
biquad_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(biquad_layout)
from draw import LAYERS  # noqa: E402  (layout/, which biquad.py puts on the path)


# The sky130 rule licon.15 (nitride poly cut encloses every contact on poly by 0.1 um) is in
# the kit's rule manual but not in the kit's KLayout deck that signoff's DRC runs, so this
# stands in for that one rule on the drawn core.
def test_nitride_cut_encloses_every_poly_contact_by_a_tenth_of_a_micron():
    layout = biquad_layout.drawn_core()
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
    on_poly = (region("licon") & region("poly")) - (region("diff") + region("tap"))
    npc = region("npc")
    assert on_poly.count() > 0
    assert (on_poly - npc).is_empty()
    short = npc.enclosing_check(on_poly, 100, False, db.Metrics.Euclidian)
    assert short.count() == 0, [str(pair.first) for pair in list(short.each())[:3]]
