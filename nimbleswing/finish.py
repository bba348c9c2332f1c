"""Finish an lclayout cell in the sg13g2_stdcell row template with klayout.db.

Every change made here is listed, with the rule that forces it, in
doc/klayout_fixes.rst.
"""

import argparse
import tomllib

import klayout.db as db

from . import ROOT, load_module

RULES = load_module(ROOT / "tech" / "sg13g2_rules.py").RULES

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LABEL = (10, 25)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)
# lclayout's well-tap markers, written apart so that they can be refused here
TAP_MARKERS = ((255, 1), (255, 2))

CONT_SIZE = RULES["Cnt.a"]
CONT_SPACE = RULES["Cnt.b"]
GATE_SPACE = RULES["Gat.d"]
DIFF_ENCLOSURE = RULES["Cnt.c"]
PSD_ENCLOSURE = RULES["pSD.c"]
M1_WIDTH = RULES["M1.a"]
M1_SPACE = RULES["M1.b"]
M1_ENDCAP = RULES["M1.c1"]
M1_AREA = RULES["M1.d"]
M2_WIDTH = RULES["Mn.a"]
M2_SPACE = RULES["Mn.b"]
M2_AREA = RULES["Mn.d"]
V1_SPACE = RULES["V1.b"]
V1_M1_ENDCAP = RULES["V1.c1"]
V1_M2_ENDCAP = RULES["M2.c1"]
V1_SIZE = RULES["V1.a"]
V1_M1_ENCLOSURE = RULES["V1.c"]


# drawing grid of the kit, in nm
GRID = 5


class FinishError(RuntimeError):
    pass


def _snap_out(box):
    """The smallest box on the drawing grid that holds box."""
    return db.Box(box.left // GRID * GRID, box.bottom // GRID * GRID,
                  -(-box.right // GRID) * GRID, -(-box.top // GRID) * GRID)


def load_template(path=ROOT / "tech" / "template.toml"):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def _region(cell, layout, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index)).merged()


def _replace(cell, layout, spec, region):
    index = layout.layer(*spec)
    cell.shapes(index).clear()
    cell.shapes(index).insert(region.merged())


def _outside(width, height, margin):
    """Everything beyond margin inside the cell's left and right edges."""
    far = 10 * (width + height)
    return (db.Region(db.Box(-far, -far, far, far))
            - db.Region(db.Box(margin, -far, width - margin, far)))


def fits(metal, addition, space, keepout):
    """True when adding addition to metal makes no new space or notch error."""
    addition = addition.dup() if isinstance(addition, db.Region) else db.Region(addition)
    if not (addition & keepout).is_empty():
        return False
    joined = (metal + addition).merged()
    errors = joined.space_check(space, False, db.Metrics.Euclidian).polygons(1)
    return (errors & addition.sized(space)).is_empty()


class Nets:
    """Connectivity of the drawn layers, by polygon, for same-net questions."""

    def __init__(self, activ, gatpoly, cont, metal1, via1, metal2):
        self.layers = {"sd": (activ - gatpoly).merged(), "poly": gatpoly.merged(),
                       "metal1": metal1.merged(), "metal2": metal2.merged()}
        self.polygons = {name: list(region.each()) for name, region in self.layers.items()}
        self.parent = {}
        for cuts, lower, upper in ((cont, ("sd", "poly"), ("metal1",)), (via1, ("metal1",), ("metal2",))):
            for cut in cuts.each():
                touched = [(name, i) for name in lower + upper
                           for i, polygon in enumerate(self.polygons[name])
                           if not (db.Region(polygon) & db.Region(cut)).is_empty()]
                for node in touched[1:]:
                    self._union(touched[0], node)

    def _find(self, node):
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def _union(self, a, b):
        self.parent.setdefault(a, a)
        self.parent.setdefault(b, b)
        self.parent[self._find(a)] = self._find(b)

    def root(self, node):
        return self._find(node)

    def net(self, layer, shape):
        probe = shape if isinstance(shape, db.Region) else db.Region(shape)
        found = {self._find((layer, i)) for i, polygon in enumerate(self.polygons[layer])
                 if not (db.Region(polygon) & probe).is_empty()}
        if len(found) != 1:
            raise FinishError(f"{shape} on {layer} touches {len(found)} nets")
        return found.pop()


def bridge_same_net(metal, space, keepout, same_net):
    """Fill gaps below the spacing rule between two shapes of one net."""
    metal = metal.merged()
    for pair in metal.space_check(space, False, db.Metrics.Euclidian).each():
        first, second = pair.first, pair.second
        a = metal.interacting(db.Region(db.Box(first.p1, first.p2).enlarged(1, 1)))
        b = metal.interacting(db.Region(db.Box(second.p1, second.p2).enlarged(1, 1)))
        if a.count() != 1 or b.count() != 1 or a == b:
            raise FinishError(f"spacing error {pair} is not between two shapes")
        if not same_net(a, b):
            raise FinishError(f"spacing error {pair} between two nets")
        gap = pair.bbox()
        if first.dx() == 0:
            gap = db.Box(gap.left, max(first.bbox().bottom, second.bbox().bottom),
                         gap.right, min(first.bbox().top, second.bbox().top))
        else:
            gap = db.Box(max(first.bbox().left, second.bbox().left), gap.bottom,
                         min(first.bbox().right, second.bbox().right), gap.top)
        if gap.empty() or not fits(metal - a - b, db.Region(gap) + a + b, space, keepout):
            raise FinishError(f"no room to join {pair} of one net")
        metal = (metal + db.Region(gap)).merged()
    return metal


def square_contacts(cont, metal1):
    """Replace overlapping contacts, which merge into a bar, by one square.

    lclayout can put two contacts of one net 0.12 um apart on grid lines that
    it adds at the diffusion edges. Merged they form a contact bar, which the
    kit's CntB rules refuse. The square at the bar's lower left end stays.
    """
    result = db.Region()
    for polygon in sorted(cont.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        box = polygon.bbox()
        if polygon.area() != box.area() or metal1.interacting(db.Region(polygon)).count() != 1:
            raise FinishError(f"contact {polygon} is neither square nor a bar on one Metal1 shape")
        square = db.Box(box.left, box.bottom, box.left + CONT_SIZE, box.bottom + CONT_SIZE)
        # a second contact closer than Cnt.b on the same Metal1 adds nothing
        crowded = result.interacting(db.Region(square.enlarged(CONT_SPACE - 1, CONT_SPACE - 1)))
        if not crowded.is_empty():
            if (metal1.interacting(crowded) - metal1.interacting(db.Region(square))).is_empty():
                continue
            raise FinishError(f"contact {square} crowds a contact of another Metal1 shape")
        result.insert(square)
    return result


def drop_double_vias(via1, metal1, metal2, space=V1_SPACE):
    """Keep one of two Via1 cuts closer than V1.b that join the same two metal shapes.

    The router does not space cuts of one net, and it can drop a second Via1
    on the diagonal neighbour of the first. The lower left one stays.
    """
    metal1 = metal1.merged()
    metal2 = metal2.merged()
    kept = db.Region()
    for polygon in sorted(via1.merged().each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        cut = db.Region(polygon)
        crowded = kept.interacting(cut.sized(space - 1))
        if crowded.is_empty():
            kept += cut
            continue
        for metal in (metal1, metal2):
            if (metal.interacting(crowded) ^ metal.interacting(cut)).count() != 0:
                raise FinishError(f"Via1 {polygon.bbox()} crowds a Via1 on another metal shape")
    return kept


def join_corner_pads(metal, width, space, keepout):
    """Widen a neck where two pads of one shape meet only at a corner.

    Two pads on diagonal grid neighbours overlap in a sliver narrower than the
    metal's minimum width. A block across the sliver, as wide as that minimum
    in one direction or both, joins them when it keeps the spacing to
    everything else.
    """
    metal = metal.merged()
    for _ in range(metal.count() * 4):
        errors = metal.width_check(width, False, db.Metrics.Euclidian)
        if errors.is_empty():
            return metal
        neck = _snap_out(next(errors.each()).bbox())
        for dx, dy in ((width, 0), (0, width), (width, width)):
            block = db.Region(neck.enlarged(dx, dy))
            owner = metal.interacting(block)
            if owner.count() != 1 or not fits(metal - owner, block + owner, space, keepout):
                continue
            joined = (metal + block).merged()
            if joined.width_check(width, False, db.Metrics.Euclidian).interacting(block).is_empty():
                metal = joined
                break
        else:
            raise FinishError(f"no room to widen the neck at {neck}")
    raise FinishError("necks remain after widening each shape four times")


def drop_stray_contacts(metal1, cont, activ, gatpoly, keep):
    """Remove diffusion contacts whose Metal1 reaches nothing.

    lclayout sometimes leaves a second contact on a source or drain with a
    bare Metal1 square on it, and may hang a pin label on that square. The
    square is too small for M1.d and often has no room for the M1.c1
    endcaps, and the other contact reaches the same diffusion. Returns the
    new Metal1 and Cont, and for each dropped square a point on the Metal1
    that now stands for it.
    """
    diffusion = activ - gatpoly
    dropped = db.Region()
    moved = []
    for polygon in metal1.each():
        piece = db.Region(polygon)
        cuts = cont & piece
        if cuts.count() != 1 or cuts.bbox() != polygon.bbox() or not piece.interacting(keep).is_empty():
            continue
        region = diffusion.interacting(cuts)
        others = (cont & region) - cuts
        if region.is_empty() or others.is_empty():
            continue
        target = sorted(others.each(), key=lambda p: (p.bbox().bottom, p.bbox().left))[0].bbox().center()
        dropped += piece
        moved.append((polygon.bbox(), target))
    return metal1 - dropped, cont - dropped, moved


def slide_contact(contact, cont, diffusion, gatpoly, metal1, enclosure=DIFF_ENCLOSURE, reach=60):
    """The least shift of CONTACT, in grid steps up to REACH, that gives it back its Cnt.c enclosure.

    The moved contact must keep Cnt.f from every gate, Cnt.b from every
    other contact and stay under the Metal1 that covered it; the endcaps
    are added later with the others. Returns the moved box or None.
    """
    box = contact.bbox()
    pad = metal1.interacting(db.Region(box))
    others = cont - db.Region(box)
    for step in range(GRID, reach + 1, GRID):
        for dx, dy in ((0, -step), (0, step), (-step, 0), (step, 0)):
            moved = db.Region(box.moved(dx, dy))
            if not (moved.sized(enclosure) - diffusion).is_empty() or not (moved - pad).is_empty():
                continue
            if not gatpoly.interacting(moved.sized(RULES["Cnt.f"] - 1)).is_empty():
                continue
            if not others.interacting(moved.sized(CONT_SPACE - 1)).is_empty():
                continue
            return box.moved(dx, dy)
    return None


def clear_poly_steps(activ, gatpoly, cont, metal1=None, space=GATE_SPACE, enclosure=DIFF_ENCLOSURE):
    """Cut a diffusion step back to Gat.d from the poly beside it; returns the diffusion and the contacts.

    Where two devices of unequal width share a diffusion, lclayout leaves the
    step of the wider one less than Gat.d from the narrower gate's poly at
    pitches under 0.57 um. The step is moved away from the poly. A diffusion
    contact that loses its Cnt.c enclosure to the cut slides away from it
    where its Metal1 allows (METAL1 given), and otherwise stops the build.
    """
    activ = activ.merged()
    gates = gatpoly & activ
    cut = db.Region()
    # whole edges, so that the step moves as one and leaves no sliver
    for pair in activ.separation_check(gatpoly, space, True, db.Metrics.Euclidian).each():
        edge = pair.first
        # the diffusion lies to the right of its edges, so a negative shift moves inwards
        inner = edge.shifted(-(space - round(pair.distance())))
        cut.insert(db.Polygon([edge.p1, edge.p2, inner.p2, inner.p1]))
    if cut.is_empty():
        return activ, cont
    if not (cut & gates).is_empty():
        raise FinishError(f"a Gat.d cut at {cut.bbox()} would narrow a gate")
    result = (activ - cut).merged()
    for contact in cont.interacting(activ).each():
        short = db.Region(contact).sized(enclosure) - result
        if short.is_empty():
            continue
        moved = None if metal1 is None else slide_contact(contact, cont, result, gatpoly, metal1, enclosure)
        if moved is None:
            raise FinishError(f"a Gat.d cut at {cut.bbox()} leaves a contact without Cnt.c at {short.bbox()}")
        cont = (cont - db.Region(contact)) + db.Region(moved)
    left = result.separation_check(gatpoly, space, False, db.Metrics.Euclidian)
    if not left.is_empty():
        raise FinishError(f"Gat.d still fails at {left.bbox()} after the cut")
    return result, cont


def add_endcaps(metal, cut_sets, space, keepout, width):
    """Extend metal by an endcap on two opposite sides of every cut that lacks one.

    Each cut takes its endcaps either above and below or left and right. The
    choices are searched together, because one cut's endcap can take the room
    that a neighbour needs. An added piece is at least the metal's minimum
    width across, so that a cut narrower than the metal leaves no notch.
    """
    metal = metal.merged()
    options = []
    cuts = [(cut.bbox(), endcap) for region, endcap in cut_sets for cut in region.each()]
    for box, endcap in cuts:
        side_x = max(0, (width - box.width() + 1) // 2)
        side_y = max(0, (width - box.height() + 1) // 2)
        vertical = box.enlarged(side_x, endcap)
        horizontal = box.enlarged(endcap, side_y)
        if (db.Region(vertical) - metal).is_empty() or (db.Region(horizontal) - metal).is_empty():
            continue
        choices = [c for c in (vertical, horizontal) if fits(metal, c, space, keepout)]
        if not choices:
            raise FinishError(f"no room for a {endcap} nm endcap at cut {box}")
        options.append((box, choices))
    options.sort(key=lambda item: (len(item[1]), item[0].bottom, item[0].left))

    def search(index, current):
        if index == len(options):
            return current
        for choice in options[index][1]:
            if fits(current, choice, space, keepout):
                found = search(index + 1, (current + db.Region(choice)).merged())
                if found is not None:
                    return found
        return None

    result = search(0, metal)
    if result is None:
        raise FinishError(f"no set of endcaps fits cuts {[str(b) for b, _ in options]}")
    return result


def fix_area(metal, min_area, space, keepout, step=5):
    """Grow every polygon below min_area along its free directions."""
    metal = metal.merged()
    for polygon in list(metal.each()):
        if polygon.area() >= min_area:
            continue
        box = polygon.bbox()
        grown = None
        # grow along the longer side first, then the other, both ends then one
        directions = [(0, 1, 0, 1), (0, 1, 0, 0), (0, 0, 0, 1), (1, 0, 1, 0), (1, 0, 0, 0), (0, 0, 1, 0)]
        if box.height() < box.width():
            directions = directions[3:] + directions[:3]
        for left, bottom, right, top in directions:
            extra = 0
            while grown is None:
                extra += step
                if left or right:
                    core = db.Box(box.left - left * extra, box.bottom, box.right + right * extra, box.top)
                else:
                    core = db.Box(box.left, box.bottom - bottom * extra, box.right, box.top + top * extra)
                if not fits(metal, core, space, keepout):
                    break
                if (db.Region(polygon) + db.Region(core)).merged().area() >= min_area:
                    grown = core
            if grown is not None:
                break
        if grown is None:
            raise FinishError(f"no room to grow {box} to {min_area} nm2")
        metal = (metal + db.Region(grown)).merged()
    return metal


def _joins_cleanly(net, addition, metal1, keep1):
    """True when Metal1 added to net touches no other net and leaves no space or width error."""
    if not (metal1 - net).interacting(addition).is_empty() or not fits(metal1, addition, M1_SPACE, keep1):
        return False
    joined = (net + addition).merged()
    return joined.width_check(M1_WIDTH, False, db.Metrics.Euclidian).interacting(addition).is_empty()


def _free_runs(track, blocked):
    """Boxes of TRACK over which its whole width is clear of BLOCKED."""
    box = track.bbox()
    cover = db.Region()
    for hit in (blocked & track).each():
        # horizontal trapezoids, so an L-shaped hit blocks only the rows it covers
        for part in hit.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            cover.insert(db.Box(box.left, part.bbox().bottom, box.right, part.bbox().top))
    return [run.bbox() for run in (track - cover).each()]


def _shortened(run, step):
    """RUN, then RUN cut back from its top or its bottom by whole steps, longest first."""
    yield run
    for cut in range(step, run.height(), step):
        yield db.Box(run.left, run.bottom, run.right, run.top - cut)
        yield db.Box(run.left, run.bottom + cut, run.right, run.top)


def supply_pin(net, metal1, via1, metal2, width, span, keep1, keep2, pitch):
    """Join a supply's Metal1 shape to a vertical Metal2 pin on a routing track.

    net is the supply's Metal1 shape. The pin lies on a track x = k * pitch
    inside span (bottom, top) and runs as far along it as the cell's other
    Metal2 leaves free. A Via1 with a horizontal Metal1 pad joins it to net,
    either on the track, through a Metal1 stub along the via's row where the
    pad does not reach, or on net itself, through a Metal2 jog along the
    via's row to the track. Where lclayout has already taken the supply to
    Metal2, the pin may instead overlap that Metal2. The longest pin wins, then the least added
    metal, the lowest track and the lowest row. Returns the new Metal1, Via1
    and Metal2 and the pin's box.
    """
    half = V1_SIZE // 2
    pad_x = half + V1_M1_ENDCAP
    pad_y = half + V1_M1_ENCLOSURE
    shortest = -(-M2_AREA // M2_WIDTH)
    # the supply's own Metal2, where lclayout routed it, may touch the pin
    own2 = metal2.interacting(via1 & net)
    blocked = metal2.not_interacting(via1 & net).sized(M2_SPACE)

    def clean(shape):
        return (metal2 + shape).merged().space_check(M2_SPACE, False, db.Metrics.Euclidian).is_empty()

    # rows on the net's own wires first, then every 105 nm
    low, high = span[0] + V1_M2_ENDCAP + half, span[1] - V1_M2_ENDCAP - half
    rows = set(range(-(-low // 105) * 105, high + 1, 105))
    for polygon in net.each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            rows |= {box.center().y // GRID * GRID, box.bottom + pad_y, box.top - pad_y}
    rows = sorted(y for y in rows if low <= y <= high)
    best = None
    for k in range(1, width // pitch + 1):
        x = k * pitch
        track = db.Region(db.Box(x - M2_WIDTH // 2, span[0], x + M2_WIDTH // 2, span[1]))
        if not (track & keep2).is_empty():
            continue
        free = _free_runs(track, blocked)
        for y in rows:
            via = db.Box(x - half, y - half, x + half, y + half)
            ends = via.enlarged(0, V1_M2_ENDCAP)
            strip = next((b for b in free if b.contains(ends.p1) and b.contains(ends.p2)
                          and b.left <= via.left - 5 and b.right >= via.right + 5), None)
            if strip is None or strip.height() < shortest:
                continue
            if not via1.interacting(db.Region(via.enlarged(V1_SPACE - 1, V1_SPACE - 1))).is_empty():
                continue
            pad = db.Box(x - pad_x, y - pad_y, x + pad_x, y + pad_y)
            band = net & db.Region(db.Box(0, pad.bottom, width, pad.top))
            for piece in band.each():
                reach = piece.bbox()
                stub = db.Box(min(pad.left, reach.center().x), pad.bottom,
                              max(pad.right, reach.center().x), pad.top)
                addition = db.Region(pad) + db.Region(stub)
                if not _joins_cleanly(net, addition, metal1, keep1) or not clean(db.Region(strip)):
                    continue
                cost = (-strip.height(), (addition - net).area(), k, y)
                if best is None or cost < best[0]:
                    best = (cost, addition, via, db.Region(strip), strip)

    # or a Via1 on the net itself and a Metal2 jog along its row to the track
    for added, via, pad in _via_sites(net, metal1, via1, keep1):
        y = via.center().y
        for k in range(1, width // pitch + 1):
            x = k * pitch
            if x == via.center().x:
                continue
            track = db.Region(db.Box(x - M2_WIDTH // 2, span[0], x + M2_WIDTH // 2, span[1]))
            jog = db.Region(via.enlarged(V1_M2_ENDCAP, M2_WIDTH // 2 - half))
            jog.insert(db.Box(min(x, via.center().x), y - M2_WIDTH // 2, max(x, via.center().x), y + M2_WIDTH // 2))
            if not (track & keep2).is_empty() or not (jog & keep2).is_empty() or \
                    not (blocked & jog).is_empty():
                continue
            free = _free_runs(track, blocked)
            strip = next((b for b in free if b.bottom <= y - M2_WIDTH // 2 and b.top >= y + M2_WIDTH // 2), None)
            if strip is None or strip.height() < shortest:
                continue
            shape = (jog + db.Region(strip)).merged()
            if shape.space_check(M2_SPACE, False, db.Metrics.Euclidian).count() or not clean(shape):
                continue
            cost = (-strip.height(), added + (jog - db.Region(strip)).area(), k, y)
            if best is None or cost < best[0]:
                best = (cost, pad, via, shape, strip)
    # or a pin that overlaps the supply's own Metal2, with no via of its own
    for k in range(1, width // pitch + 1):
        x = k * pitch
        track = db.Region(db.Box(x - M2_WIDTH // 2, span[0], x + M2_WIDTH // 2, span[1]))
        if not (track & keep2).is_empty():
            continue
        for run in _free_runs(track, blocked):
            # the longest part of the run that joins the supply's Metal2 without a notch
            for strip in _shortened(run, GRID * 21):
                shape = db.Region(strip)
                if strip.height() < shortest or (shape & own2).is_empty() or not clean(shape):
                    continue
                cost = (-strip.height(), (shape - own2).area(), k, 0)
                if best is None or cost < best[0]:
                    best = (cost, db.Region(), None, shape, strip)
                break
    if best is None:
        raise FinishError(f"no Metal2 track of the {width} nm cell reaches the supply's Metal1 at {net.bbox()}")
    _, addition, via, shape, strip = best
    vias = via1 if via is None else via1 + db.Region(via)
    return (metal1 + addition).merged(), vias, (metal2 + shape).merged(), strip


def _via_sites(net, metal1, via1, keep1):
    """Via1 positions on net with a legal Metal1 pad, each with the pad it needs."""
    half = V1_SIZE // 2
    sites = []
    for polygon in net.each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            # the box's centre, lclayout's x grid at half the gate pitch and every 210 nm up
            xs = {box.center().x // GRID * GRID} | set(range(-(-box.left // 255) * 255, box.right + 1, 255))
            ys = {box.center().y // GRID * GRID} | set(range(-(-box.bottom // 210) * 210, box.top + 1, 210))
            for x in sorted(xs):
                for y in sorted(ys):
                    via = db.Box(x - half, y - half, x + half, y + half)
                    if not via1.interacting(db.Region(via.enlarged(V1_SPACE - 1, V1_SPACE - 1))).is_empty():
                        continue
                    for dx, dy in ((V1_M1_ENDCAP, V1_M1_ENCLOSURE), (V1_M1_ENCLOSURE, V1_M1_ENDCAP)):
                        pad = db.Region(via.enlarged(dx, dy))
                        if _joins_cleanly(net, pad, metal1, keep1):
                            sites.append(((pad - net).area(), via, pad))
                            break
    return sites


def finish(gds_in, cell_name, gds_out, ports, template=None, supply_pins=None):
    """Add the row template to an lclayout cell and write the finished GDS.

    ports lists the cell's signal ports, supply_pins its extra supplies
    (VDDL, REF, VREFL), each of which gets a vertical Metal2 pin.
    """
    template = template or load_template()
    supply_pins = tuple(supply_pins or ())
    layout = db.Layout()
    layout.read(str(gds_in))
    if round(layout.dbu * 1000) != 1:
        raise FinishError(f"{gds_in}: dbu {layout.dbu}, expected 0.001")
    cell = layout.cell(cell_name)
    if cell is None:
        raise FinishError(f"{gds_in}: no cell {cell_name}")

    for spec in TAP_MARKERS:
        if not _region(cell, layout, spec).is_empty():
            raise FinishError(f"{cell_name}: lclayout placed its own well taps; the row ties replace them")

    # pin label positions from lclayout, then every text goes
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            if (info.layer, info.datatype) == METAL1_LABEL:
                labels.setdefault(shape.text_string, shape.text.trans.disp)
            cell.shapes(index).erase(shape)

    height = template["height"]
    site = template["site_width"]
    metal1 = _region(cell, layout, METAL1)
    drawn = metal1.bbox()
    width = -(-drawn.right // site) * site
    if drawn.left < 0 or drawn.bottom < template["rail_vss_bottom"] or drawn.top > template["rail_vdd_top"]:
        raise FinishError(f"{cell_name}: Metal1 {drawn} leaves the cell")

    # rails across the whole width
    vss_rail = db.Box(0, template["rail_vss_bottom"], width, template["rail_vss_bottom"] + template["rail_width"])
    vdd_rail = db.Box(0, template["rail_vdd_top"] - template["rail_vdd_width"], width, template["rail_vdd_top"])
    metal1 += db.Region(vss_rail) + db.Region(vdd_rail)

    # substrate and well ties under the rails, with a contact every site
    activ = _region(cell, layout, ACTIV)
    tie_vss = db.Box(0, template["tie_vss"][0], width, template["tie_vss"][1])
    tie_vdd = db.Box(0, template["tie_vdd"][0], width, template["tie_vdd"][1])
    activ += db.Region(tie_vss) + db.Region(tie_vdd)
    cont = _region(cell, layout, CONT)
    size = template["tie_contact_size"]
    x = template["tie_contact_first"]
    while x + size <= width:
        for y in (0, height):
            cont.insert(db.Box(x, y - size // 2, x + size, y + size // 2))
        x += template["tie_contact_pitch"]

    # wells and implants at the kit's heights
    overhang = template["nwell_overhang"]
    nwell = db.Region(db.Box(-overhang, template["nwell"][0], width + overhang, template["nwell"][1]))
    overhang = template["psd_overhang"]
    psd = db.Region(db.Box(-overhang, template["psd_tie"][0], width + overhang, template["psd_tie"][1]))
    activ, cont = clear_poly_steps(activ, _region(cell, layout, GATPOLY), cont, metal1)
    pmos = activ & db.Region(db.Box(0, template["psd_pmos"][0], width, template["psd_pmos"][1]))
    left, right = -overhang, width + overhang
    if not pmos.is_empty():
        # pSD.c: a PMOS diffusion near a side edge takes the pSD further out
        left = min(left, pmos.bbox().left - PSD_ENCLOSURE)
        right = max(right, pmos.bbox().right + PSD_ENCLOSURE)
    psd += db.Region(db.Box(left, template["psd_pmos"][0], right, template["psd_pmos"][1]))

    # half a spacing inside the boundary stays free for the neighbour
    keep1 = _outside(width, height, M1_SPACE // 2)

    metal1, cont, moved = drop_stray_contacts(metal1, cont, activ, _region(cell, layout, GATPOLY),
                                              _region(cell, layout, VIA1))
    for port, at in list(labels.items()):
        for square, target in moved:
            if square.contains(at):
                labels[port] = db.Vector(target.x, target.y)
    cont = square_contacts(cont, metal1)
    metal2 = _region(cell, layout, METAL2)
    via1 = drop_double_vias(_region(cell, layout, VIA1), metal1, metal2)
    nets = Nets(activ, _region(cell, layout, GATPOLY), cont, metal1, via1, metal2)
    metal1 = bridge_same_net(metal1, M1_SPACE, keep1,
                             lambda a, b: nets.net("metal1", a) == nets.net("metal1", b))
    metal1 = join_corner_pads(metal1, M1_WIDTH, M1_SPACE, keep1)
    metal1 = add_endcaps(metal1, [(cont, M1_ENDCAP), (via1, V1_M1_ENDCAP)], M1_SPACE, keep1, M1_WIDTH)
    metal1 = fix_area(metal1, M1_AREA, M1_SPACE, keep1)

    keep2 = _outside(width, height, M2_SPACE // 2)
    if not metal2.is_empty():
        metal2 = join_corner_pads(metal2, M2_WIDTH, M2_SPACE, keep2)
        metal2 = add_endcaps(metal2, [(via1, V1_M2_ENDCAP)], M2_SPACE, keep2, M2_WIDTH)
        metal2 = fix_area(metal2, M2_AREA, M2_SPACE, keep2)

    # extra supplies on Metal2 tracks, clear of the rails by a Metal2 space
    span = (template["rail_vss_bottom"] + template["rail_width"] + M2_SPACE,
            template["rail_vdd_top"] - template["rail_vdd_width"] - M2_SPACE)
    supply_boxes = {}
    for port in supply_pins:
        if port not in labels:
            raise FinishError(f"{cell_name}: lclayout left no label for supply {port}")
        at = labels[port]
        net = metal1.interacting(db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1)))
        if net.count() != 1:
            raise FinishError(f"{cell_name}: supply {port} label at {at} is on {net.count()} Metal1 shapes")
        metal1, via1, metal2, supply_boxes[port] = supply_pin(
            net, metal1, via1, metal2, width, span, keep1, keep2, site)

    for spec, region in ((ACTIV, activ), (CONT, cont), (METAL1, metal1), (VIA1, via1), (METAL2, metal2),
                         (NWELL, nwell), (PSD, psd)):
        _replace(cell, layout, spec, region)
    for spec in (METAL1_PIN, METAL2_PIN):
        cell.shapes(layout.layer(*spec)).clear()

    # pins and labels on the kit's pin and label purposes
    pin1 = cell.shapes(layout.layer(*METAL1_PIN))
    text1 = cell.shapes(layout.layer(*METAL1_LABEL))
    pin1.insert(metal1.interacting(db.Region(vss_rail)))
    pin1.insert(metal1.interacting(db.Region(vdd_rail)))
    text1.insert(db.Text("VSS", db.Trans(db.Vector(width // 2, 0))))
    text1.insert(db.Text("VDD", db.Trans(db.Vector(width // 2, height))))
    for port in ports:
        if port not in labels:
            raise FinishError(f"{cell_name}: lclayout left no label for port {port}")
        at = labels[port]
        probe = db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
        shapes = metal1.interacting(probe)
        if shapes.count() != 1:
            raise FinishError(f"{cell_name}: port {port} label at {at} is on {shapes.count()} Metal1 shapes")
        pin1.insert(shapes)
        text1.insert(db.Text(port, db.Trans(at)))

    pin2 = cell.shapes(layout.layer(*METAL2_PIN))
    text2 = cell.shapes(layout.layer(*METAL2_LABEL))
    for port, box in supply_boxes.items():
        pin2.insert(box)
        text2.insert(db.Text(port, db.Trans(box.center())))

    cell.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, width, height))

    # lclayout's scratch layers are not part of the cell
    keep = {ACTIV, GATPOLY, CONT, METAL1, METAL1_PIN, METAL1_LABEL, VIA1, METAL2,
            METAL2_PIN, METAL2_LABEL, PSD, NWELL, BOUNDARY}
    for index in list(layout.layer_indexes()):
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in keep:
            cell.shapes(index).clear()

    out = db.Layout()
    out.dbu = layout.dbu
    target = out.create_cell(cell_name)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if cell.shapes(index).is_empty():
            continue
        target.shapes(out.layer(info.layer, info.datatype)).insert(cell.shapes(index))
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    out.write(str(gds_out), options)
    return width


def main(argv=None):
    parser = argparse.ArgumentParser(description="finish an lclayout cell in the row template")
    parser.add_argument("gds_in")
    parser.add_argument("cell")
    parser.add_argument("gds_out")
    parser.add_argument("--ports", nargs="+", required=True)
    args = parser.parse_args(argv)
    finish(args.gds_in, args.cell, args.gds_out, args.ports)


if __name__ == "__main__":
    main()
