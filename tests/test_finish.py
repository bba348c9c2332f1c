import klayout.db as db
import pytest

from nimbleswing import finish

KEEP_NONE = db.Region()


def region(*boxes):
    result = db.Region()
    for box in boxes:
        result.insert(db.Box(*box))
    return result.merged()


def test_fits_at_the_spacing_and_just_below():
    metal = region((0, 0, 160, 1000))
    assert finish.fits(metal, db.Box(340, 0, 500, 1000), 180, KEEP_NONE)
    assert not finish.fits(metal, db.Box(339, 0, 500, 1000), 180, KEEP_NONE)


def test_fits_measures_corners_euclidean():
    metal = region((0, 0, 160, 160))
    # 128 and 128 apart on the diagonal is 181 nm, 127 and 127 is 179.6 nm
    assert finish.fits(metal, db.Box(288, 288, 448, 448), 180, KEEP_NONE)
    assert not finish.fits(metal, db.Box(287, 287, 447, 447), 180, KEEP_NONE)


def test_fits_refuses_the_keepout():
    keep = region((1000, -1000, 2000, 2000))
    assert finish.fits(KEEP_NONE, db.Box(0, 0, 999, 100), 180, keep)
    assert not finish.fits(KEEP_NONE, db.Box(0, 0, 1001, 100), 180, keep)


def test_endcaps_vertical_when_there_is_room():
    cut = region((0, 0, 160, 160))
    metal = finish.add_endcaps(cut.dup(), [(cut, 50)], 180, KEEP_NONE, 160)
    assert metal.bbox() == db.Box(0, -50, 160, 210)


def test_endcaps_horizontal_when_vertical_is_blocked():
    cut = region((0, 0, 160, 160))
    metal = cut + region((0, 370, 160, 600))
    # 210 + 180 would reach 390: above is blocked, so the pad grows sideways
    result = finish.add_endcaps(metal, [(cut, 50)], 180, KEEP_NONE, 160)
    assert not (result & region((-50, 0, 0, 160))).is_empty()
    assert (result & region((0, 160, 160, 370))).is_empty()


def test_endcaps_fail_without_room():
    cut = region((0, 0, 160, 160))
    metal = cut + region((0, 370, 160, 600)) + region((350, 0, 600, 160))
    with pytest.raises(finish.FinishError):
        finish.add_endcaps(metal, [(cut, 50)], 180, KEEP_NONE, 160)


def test_endcaps_searched_together():
    # the left cut can go either way, the right one only sideways to its right,
    # which needs the left one vertical
    left = region((0, 0, 160, 160))
    right = region((400, 0, 560, 160))
    block = region((400, 370, 560, 600))
    metal = left + right + block
    result = finish.add_endcaps(metal, [(left + right, 50)], 180, KEEP_NONE, 160)
    assert not (result & region((0, 160, 160, 210))).is_empty()
    assert not (result & region((560, 0, 610, 160))).is_empty()


def test_endcap_as_wide_as_the_metal():
    via = region((0, 0, 190, 190))
    metal = finish.add_endcaps(region((-5, -5, 195, 195)), [(via, 50)], 210, KEEP_NONE, 200)
    assert metal.width_check(200).is_empty()


def test_area_growth_just_reaches_the_rule():
    metal = finish.fix_area(region((0, 0, 160, 160)), 90000, 180, KEEP_NONE)
    assert metal.area() >= 90000
    assert metal.area() < 90000 + 160 * 5 * 2


def test_area_growth_blocked_fails():
    metal = region((0, 0, 160, 160), (0, 340, 160, 600), (0, -440, 160, -180), (340, 0, 600, 160),
                   (-440, 0, -180, 160))
    with pytest.raises(finish.FinishError):
        finish.fix_area(metal, 90000, 180, KEEP_NONE)


def test_contact_bar_becomes_one_square():
    bar = region((0, 0, 160, 160), (0, 120, 160, 280))
    metal = region((-50, -50, 210, 330))
    squares = finish.square_contacts(bar, metal)
    assert [p.bbox() for p in squares.each()] == [db.Box(0, 0, 160, 160)]


def test_crowded_contacts_on_one_metal_keep_one():
    cont = region((0, 0, 160, 160), (0, 300, 160, 460))
    metal = region((-50, -50, 210, 510))
    assert finish.square_contacts(cont, metal).count() == 1
    spaced = region((0, 0, 160, 160), (0, 340, 160, 500))
    assert finish.square_contacts(spaced, region((-50, -50, 210, 550))).count() == 2


def test_crowded_contacts_on_two_metals_fail():
    cont = region((0, 0, 160, 160), (0, 300, 160, 460))
    metal = region((-50, -50, 210, 200), (-50, 260, 210, 510))
    with pytest.raises(finish.FinishError):
        finish.square_contacts(cont, metal)


def test_same_net_gap_is_bridged():
    metal = region((0, 0, 260, 260), (0, 430, 260, 690))
    result = finish.bridge_same_net(metal, 180, KEEP_NONE, lambda a, b: True)
    assert result.count() == 1


def test_gap_between_two_nets_fails():
    metal = region((0, 0, 260, 260), (0, 430, 260, 690))
    with pytest.raises(finish.FinishError):
        finish.bridge_same_net(metal, 180, KEEP_NONE, lambda a, b: False)
    spaced = region((0, 0, 260, 260), (0, 440, 260, 700))
    assert finish.bridge_same_net(spaced, 180, KEEP_NONE, lambda a, b: False).count() == 2


def test_nets_follow_cuts():
    activ = region((0, 0, 1000, 300))
    poly = region((450, -200, 580, 500))
    cont = region((70, 70, 230, 230), (770, 70, 930, 230))
    metal1 = region((20, 20, 280, 280), (720, 20, 980, 280), (720, 600, 980, 900))
    nets = finish.Nets(activ, poly, cont, metal1, db.Region(), db.Region())
    left = nets.net("metal1", db.Box(20, 20, 280, 280))
    right = nets.net("metal1", db.Box(720, 20, 980, 280))
    loose = nets.net("metal1", db.Box(720, 600, 980, 900))
    assert left != right and right != loose
    with pytest.raises(finish.FinishError):
        nets.net("metal1", db.Box(5000, 5000, 5100, 5100))


def test_stray_contact_goes_and_its_label_moves():
    activ = region((0, 0, 400, 1000))
    cont = region((120, 100, 280, 260), (120, 700, 280, 860))
    metal1 = region((120, 100, 280, 260), (70, 650, 330, 1500))
    metal, kept, moved = finish.drop_stray_contacts(metal1, cont, activ, db.Region(), db.Region())
    assert kept.count() == 1 and metal.count() == 1
    assert moved and moved[0][0] == db.Box(120, 100, 280, 260)


def test_lone_contact_stays():
    activ = region((0, 0, 400, 400))
    cont = region((120, 100, 280, 260))
    metal1 = region((120, 100, 280, 260))
    metal, kept, moved = finish.drop_stray_contacts(metal1, cont, activ, db.Region(), db.Region())
    assert kept.count() == 1 and not moved


def test_double_via_on_one_net_keeps_one():
    vias = region((1690, 975, 1880, 1165), (1435, 1165, 1625, 1355))
    metal1 = region((1640, 925, 1930, 1215), (1385, 1115, 1675, 1405))
    metal2 = region((1385, 925, 1885, 1360))
    kept = finish.drop_double_vias(vias, metal1, metal2)
    assert [p.bbox() for p in kept.each()] == [db.Box(1690, 975, 1880, 1165)]


def test_vias_at_the_spacing_both_stay():
    vias = region((0, 0, 190, 190), (410, 0, 600, 190))
    metal = region((-50, -50, 650, 240))
    assert finish.drop_double_vias(vias, metal, metal).count() == 2
    closer = region((0, 0, 190, 190), (409, 0, 599, 190))
    assert finish.drop_double_vias(closer, metal, metal).count() == 1


def test_crowded_vias_on_two_nets_fail():
    vias = region((0, 0, 190, 190), (300, 0, 490, 190))
    metal1 = region((-50, -50, 240, 240), (250, -50, 540, 240))
    metal2 = region((-50, -50, 540, 240))
    with pytest.raises(finish.FinishError):
        finish.drop_double_vias(vias, metal1, metal2)


def test_corner_pads_are_joined():
    metal = region((1640, 925, 1930, 1215), (1385, 1115, 1675, 1405))
    joined = finish.join_corner_pads(metal, 160, 180, KEEP_NONE)
    assert joined.count() == 1
    assert joined.width_check(160, False, db.Metrics.Euclidian).is_empty()
    for box in joined.each():
        assert all(v % 5 == 0 for p in box.each_point_hull() for v in (p.x, p.y))


def test_corner_pads_with_no_room_fail():
    metal = region((1640, 925, 1930, 1215), (1385, 1115, 1675, 1405))
    # another net in the free corner, at the spacing from both pads
    other = region((1200, 700, 1460, 935))
    with pytest.raises(finish.FinishError, match="neck"):
        finish.join_corner_pads(metal + other, 160, 180, KEEP_NONE)
    farther = region((1200, 700, 1300, 800)).sized(80)
    assert finish.join_corner_pads(metal + farther, 160, 180, KEEP_NONE).count() == 2


def test_wide_enough_metal_is_left_alone():
    metal = region((0, 0, 160, 1000), (0, 840, 1000, 1000))
    assert (finish.join_corner_pads(metal, 160, 180, KEEP_NONE) ^ metal).is_empty()


def _shared_step(gap):
    """A narrow device at x = 445..575 and a wider one whose step stands gap nm to its right."""
    narrow = region((105, 2560, 915, 3300))
    wide = region((575 + gap, 2180, 1425, 3300))
    poly = region((445, 2380, 575, 3480), (955, 2000, 1085, 3480))
    return narrow + wide, poly


def test_poly_step_at_the_rule_is_left_alone():
    activ, poly = _shared_step(70)
    assert (finish.clear_poly_steps(activ, poly, db.Region())[0] ^ activ).is_empty()


def test_poly_step_just_inside_the_rule_is_cut_back():
    activ, poly = _shared_step(69)
    result, _ = finish.clear_poly_steps(activ, poly, db.Region())
    assert result.separation_check(poly, 70, False, db.Metrics.Euclidian).is_empty()
    assert (activ - result).area() == 1 * (2560 - 2180)
    assert ((result & poly) ^ (activ & poly)).is_empty()


def test_poly_step_cut_that_reaches_a_contact_fails():
    activ, poly = _shared_step(40)
    contact = region((685, 2300, 845, 2460))
    with pytest.raises(finish.FinishError, match="Cnt.c"):
        finish.clear_poly_steps(activ, poly, contact)
    above = region((685, 2700, 845, 2860))
    assert not finish.clear_poly_steps(activ, poly, above)[0].is_empty()


def _step_beside_a_contact():
    """lsdrv_lv_2 at p001 of the layout yield: a 25 nm step 40 nm from a gate, with a contact's Cnt.c in its corner."""
    wide = region((105, 480, 1425, 1200))
    narrow = region((1425, 480, 2145, 1175))
    poly = region((955, 300, 1085, 1830), (1465, 300, 1595, 2180))
    contact = region((1195, 970, 1355, 1130))
    return wide + narrow, poly, contact


def test_a_contact_in_the_corner_of_a_gat_d_cut_slides_away_from_it():
    activ, poly, contact = _step_beside_a_contact()
    pad = region((1130, 905, 1420, 1195))
    result, cont = finish.clear_poly_steps(activ, poly, contact, pad)
    moved = cont.bbox()
    assert (moved.left, moved.right) == (1195, 1355) and moved.top == 1105
    assert (cont.sized(70) - result).is_empty()
    assert result.separation_check(poly, 70, False, db.Metrics.Euclidian).is_empty()


def test_a_contact_that_cannot_slide_stops_the_build():
    activ, poly, contact = _step_beside_a_contact()
    # a pad that ends at the contact's bottom edge, so a lower contact leaves it
    with pytest.raises(finish.FinishError, match="Cnt.c"):
        finish.clear_poly_steps(activ, poly, contact, region((1130, 970, 1420, 1195)))
    # another contact one Cnt.b below
    with pytest.raises(finish.FinishError, match="Cnt.c"):
        finish.clear_poly_steps(activ, poly, contact + region((1195, 630, 1355, 790)), region((1130, 565, 1420, 1195)))
    with pytest.raises(finish.FinishError, match="Cnt.c"):
        finish.clear_poly_steps(activ, poly, contact)


def _raw_cell(tmp_path, extra=None, label="A"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("raw")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(400, 1000, 660, 2000))
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, -220, 960, 220))
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 3560, 960, 4000))
    if label:
        cell.shapes(layout.layer(8, 25)).insert(db.Text(label, db.Trans(db.Vector(530, 1500))))
    if extra:
        cell.shapes(layout.layer(*extra)).insert(db.Box(100, 600, 400, 900))
    path = tmp_path / "raw.gds"
    layout.write(str(path))
    return path


def test_finish_draws_the_template(tmp_path):
    out = tmp_path / "out.gds"
    width = finish.finish(_raw_cell(tmp_path), "raw", out, ["A"])
    assert width == 960
    layout = db.Layout()
    layout.read(str(out))
    cell = layout.cell("raw")
    boundary = db.Region(cell.shapes(layout.find_layer(189, 4)))
    assert boundary.bbox() == db.Box(0, 0, 960, 3780)
    assert not db.Region(cell.shapes(layout.find_layer(31, 0))).is_empty()
    assert db.Region(cell.shapes(layout.find_layer(6, 0))).count() == 4


def test_psd_reaches_past_a_pmos_diffusion_near_the_edge(tmp_path):
    layout = db.Layout()
    layout.read(str(_raw_cell(tmp_path)))
    cell = layout.cell("raw")
    cell.shapes(layout.layer(1, 0)).insert(db.Box(105, 2560, 400, 3300))
    raw = tmp_path / "pmos.gds"
    layout.write(str(raw))
    out = tmp_path / "out.gds"
    finish.finish(raw, "raw", out, ["A"])
    finished = db.Layout()
    finished.read(str(out))
    psd = db.Region(finished.cell("raw").shapes(finished.find_layer(14, 0)))
    band = psd & db.Region(db.Box(-1000, 2000, 2000, 3500))
    assert band.bbox().left == 105 - 180
    assert band.bbox().right == 960 + 65


def test_finish_refuses_lclayout_taps(tmp_path):
    with pytest.raises(finish.FinishError, match="well taps"):
        finish.finish(_raw_cell(tmp_path, extra=(255, 1)), "raw", tmp_path / "out.gds", ["A"])


def test_finish_needs_every_port_label(tmp_path):
    with pytest.raises(finish.FinishError, match="port A"):
        finish.finish(_raw_cell(tmp_path, label=None), "raw", tmp_path / "out.gds", ["A"])


def test_finish_refuses_a_missing_cell(tmp_path):
    with pytest.raises(finish.FinishError):
        finish.finish(_raw_cell(tmp_path), "nokit_cell", tmp_path / "out.gds", ["A"])


# supply pins: a 1920 nm cell, Metal2 span 430 to 3350 as in the template
SPAN = (430, 3350)
WIRE = (300, 1130, 1500, 1390)


def pin(net, metal1=None, via1=None, metal2=None, width=1920):
    metal1 = (metal1 or db.Region()) + net
    keep1 = finish._outside(width, 3780, 90)
    keep2 = finish._outside(width, 3780, 105)
    return finish.supply_pin(net, metal1.merged(), via1 or db.Region(), metal2 or db.Region(),
                             width, SPAN, keep1, keep2, 480)


def test_supply_pin_on_the_first_track_inside_the_wire():
    metal1, via1, metal2, strip = pin(region(WIRE))
    assert strip == db.Box(380, 430, 580, 3350)
    assert via1.bbox() == db.Box(385, 1140, 575, 1330)
    assert (metal1 ^ region(WIRE)).is_empty()


def test_supply_pin_at_the_metal2_spacing_and_just_below():
    # a wire 210 nm right of the first track's pin leaves that track free
    other = region((790, 430, 990, 3350))
    assert pin(region(WIRE), metal2=other)[3].left == 380
    # 1 nm closer blocks it, and the pin moves past the other wire
    other = region((789, 430, 989, 3350))
    assert pin(region(WIRE), metal2=other)[3].left == 1340


def test_supply_pin_takes_the_longest_free_run():
    # the first track is free only below 1170 and above 1800, the second one
    # whole, 220 nm from the other wire
    other = region((300, 1380, 640, 1590))
    strip = pin(region(WIRE), metal2=other)[3]
    assert strip == db.Box(860, 430, 1060, 3350)


@pytest.mark.parametrize("reach", [900, 3350])
def test_supply_pin_keeps_the_metal2_spacing_to_a_wire_beside_part_of_its_track(reach):
    # a wire 115 nm right of the first track's pin along part of its length
    other = region((695, 430, 895, reach))
    _, _, metal2, strip = pin(region(WIRE), metal2=other)
    assert (db.Region(strip).sized(209) & other).is_empty()
    assert metal2.space_check(210).is_empty()


def test_supply_pin_joins_the_supplys_own_metal2():
    # lsdrv_lv_2 at MNU 1.39, MPU 2.20 and MND 1.44 um: lclayout took VDDL from
    # its Metal1 pad to Metal2 off the tracks, and a new Via1 on the pad would
    # crowd that one, so the pin has to overlap the supply's own Metal2
    net = region((1640, 885, 1930, 1205))
    via = region((1690, 955, 1880, 1145))
    own = region((1685, 950, 1885, 2450))
    other = region((1175, 530, 2905, 730)) + region((2705, 530, 2905, 2450)) + region((1175, 2840, 3415, 3040))
    # other nets' Metal1 on both sides, so no stub reaches another track
    walls = region((1300, 700, 1500, 1400)) + region((2100, 700, 2300, 1400))
    metal1, via1, metal2, strip = finish.supply_pin(
        net, (net + walls).merged(), via, own + other, 3840, SPAN, finish._outside(3840, 3780, 90),
        finish._outside(3840, 3780, 105), 480)
    assert strip.center().x == 1920 and not (db.Region(strip) & own).is_empty()
    assert (via1 ^ via).is_empty() and (metal1 ^ (net + walls)).is_empty()
    assert metal2.space_check(210).is_empty()
    assert (db.Region(strip).sized(209) & other).is_empty()


def test_supply_pin_on_own_metal2_stops_short_of_a_notch():
    # the same supply after finish.py's endcaps, with lclayout's jog to the
    # PMOS source: a pin up to the next wire would leave a 175 nm notch
    # beside the jog's end, so it is cut back
    net = region((1640, 885, 1930, 1205))
    via = region((1690, 955, 1880, 1145))
    own = db.Region(db.Polygon([db.Point(*p) for p in (
        (1640, 950), (1640, 1150), (1685, 1150), (1685, 2450), (2195, 2450), (2195, 2495), (2395, 2495),
        (2395, 2205), (2195, 2205), (2195, 2250), (1885, 2250), (1885, 1150), (1930, 1150), (1930, 950))]))
    other = region((1175, 530, 2905, 730)) + region((2705, 530, 2905, 2450)) + region((1175, 2840, 3415, 3040))
    walls = region((1300, 700, 1500, 1400)) + region((2100, 700, 2300, 1400))
    _, via1, metal2, strip = finish.supply_pin(
        net, (net + walls).merged(), via, own + other, 3840, SPAN, finish._outside(3840, 3780, 90),
        finish._outside(3840, 3780, 105), 480)
    assert strip.center().x == 1920 and (via1 ^ via).is_empty()
    assert strip.bottom == 940 and strip.top < 2630
    assert metal2.space_check(210).is_empty()


def test_supply_pin_keeps_the_metal2_spacing_to_an_l_shaped_wire():
    # another net's Metal2 beside the first track below 900, with a foot
    # that turns away from the track
    leg = region((695, 430, 895, 900))
    foot = region((695, 900, 1500, 1000))
    _, _, metal2, strip = pin(region(WIRE), metal2=(leg + foot).merged())
    assert metal2.space_check(210).is_empty()


def test_supply_pin_shorter_than_the_area_rule_is_refused():
    # 720 nm of 200 nm wide Metal2 meets Mn.d, 715 nm does not
    net = region((300, 1130, 700, 1390))
    block = region((0, 1985, 1920, 2185)) + region((0, 430, 1920, 635))
    # the pin runs from 845 to a Metal2 space below the middle block
    assert pin(net, metal2=block + region((0, 1775, 1920, 1985)))[3].height() == 720
    with pytest.raises(finish.FinishError, match="no Metal2 track"):
        pin(net, metal2=block + region((0, 1770, 1920, 1985)))


def test_supply_pin_keeps_clear_of_another_net():
    # another net's Metal1 between the supply and every track but the last
    net = region((1300, 1130, 1500, 1390))
    wall = region((900, 600, 1100, 3000))
    metal1, _, _, strip = pin(net, metal1=wall)
    assert strip.left == 1340
    assert ((metal1 & wall) ^ wall).is_empty()


def test_supply_pin_without_room_fails():
    with pytest.raises(finish.FinishError, match="no Metal2 track"):
        pin(region(WIRE), metal2=region((0, 430, 1920, 3350)))


def test_supply_pin_keeps_the_via_spacing():
    # an existing Via1 220 nm above the pin's via, then 219 nm, which
    # moves the pin to the next track, where no Metal1 has to be added
    far = region((385, 1550, 575, 1740))
    assert (pin(region(WIRE), via1=far)[1] - far).bbox() == db.Box(385, 1140, 575, 1330)
    near = region((385, 1549, 575, 1739))
    assert (pin(region(WIRE), via1=near)[1] - near).bbox() == db.Box(865, 1140, 1055, 1330)


def test_finish_draws_a_metal2_supply_pin(tmp_path):
    layout = db.Layout()
    layout.read(str(_raw_cell(tmp_path)))
    cell = layout.cell("raw")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(130, 2300, 900, 2560))
    cell.shapes(layout.layer(8, 25)).insert(db.Text("VDDL", db.Trans(db.Vector(800, 2430))))
    raw = tmp_path / "supply.gds"
    layout.write(str(raw))
    out = tmp_path / "out.gds"
    finish.finish(raw, "raw", out, ["A"], supply_pins=("VDDL",))
    finished = db.Layout()
    finished.read(str(out))
    top = finished.cell("raw")
    pins = db.Region(top.shapes(finished.find_layer(10, 2)))
    assert pins.bbox() == db.Box(380, 430, 580, 3350)
    labels = [s.text_string for s in top.shapes(finished.find_layer(10, 25)).each() if s.is_text()]
    assert labels == ["VDDL"]
    assert db.Region(top.shapes(finished.find_layer(19, 0))).count() == 1


def test_finish_needs_the_supply_label(tmp_path):
    with pytest.raises(finish.FinishError, match="supply VDDL"):
        finish.finish(_raw_cell(tmp_path), "raw", tmp_path / "out.gds", ["A"], supply_pins=("VDDL",))


def test_supply_pin_jogs_on_metal2_when_no_pad_reaches_a_track():
    # a square supply pad ringed by another net 180 nm away: no Metal1 pad
    # can leave the square, so the via sits on it and Metal2 runs to a track
    net = region((985, 1110, 1285, 1410))
    ring = region((625, 750, 1645, 1770)) - region((805, 930, 1465, 1590))
    metal1, via1, metal2, strip = pin(net, metal1=ring)
    assert via1.bbox() == db.Box(1040, 1165, 1230, 1355)
    assert strip == db.Box(860, 430, 1060, 3350)
    assert not (metal2 & region((1060, 1160, 1185, 1360))).is_empty()
    assert ((metal1 - ring) ^ net).is_empty()


def test_supply_pin_jog_keeps_the_metal2_spacing():
    # the same square with another net's Metal2 210 nm above the via's
    # Metal2, then 209 nm, which leaves no way out
    net = region((985, 1110, 1285, 1410))
    ring = region((625, 750, 1645, 1770)) - region((805, 930, 1465, 1590))
    clear = region((900, 1570, 1200, 1770))
    assert pin(net, metal1=ring, metal2=clear)[1].bbox() == db.Box(1040, 1165, 1230, 1355)
    close = region((900, 1569, 1200, 1769))
    with pytest.raises(finish.FinishError, match="no Metal2 track"):
        pin(net, metal1=ring, metal2=close)


def test_supply_pin_jog_never_runs_over_another_nets_metal2():
    # another net's Metal2 inside the square where the via's Metal2 has to go
    net = region((985, 1110, 1285, 1410))
    ring = region((625, 750, 1645, 1770)) - region((805, 930, 1465, 1590))
    other = region((1000, 1230, 1030, 1290))
    try:
        _, _, metal2, strip = pin(net, metal1=ring, metal2=other)
    except finish.FinishError:
        return
    assert (db.Region(strip).sized(209) & other).is_empty()
    assert metal2.merged().interacting(other).area() == other.area()


def test_supply_pin_prefers_a_longer_pin_to_less_metal():
    # the wire covers only the second track; the first needs a stub but has
    # the longer free run, because Metal2 cuts the second one at 1800
    net = region((815, 1130, 1105, 1390))
    other = region((860, 2010, 1060, 2300))
    metal1, _, _, strip = pin(net, metal2=other)
    assert strip.left == 380
    assert not ((metal1 - net) & region((580, 1130, 815, 1390))).is_empty()
    # with the second track free again, it wins on the metal it saves
    assert pin(net)[3].left == 860
