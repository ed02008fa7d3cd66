"""Shapes and Magic script of a cell"""

from anquo import route
from anquo.geometry import PIN_HEIGHT, PIN_WIDTH, TRACKS, Box, LayoutError, span_box, um


class Drawing:
    """Shapes of a routed cell, and the Magic script that paints them"""

    # shapes
    def add(self, layer, box, net=None, note=None):
        self.shapes.append((layer, box, net, note))

    def node_xy(self, node):
        return self.slots[node[0]].x, self.levels_y[node[1]]

    def draw(self):
        rules = self.t.rules
        half = self.contact // 2
        line = rules["Gat_a"] // 2
        wire = rules["M1_a"] // 2
        width = self.width

        # rails and taps
        rail = self.t.rail // 2
        self.add("metal1", Box(0, -rail, width, rail), self.cell.ground, "VSS rail")
        self.add("metal1", Box(0, self.t.height - rail, width, self.t.height + rail), self.cell.power, "VDD rail")
        self.add("psd", Box(0, self.t.tap_vss[0], width, self.t.tap_vss[1]), self.cell.ground, "substrate tap")
        self.add("nsd", Box(0, self.t.tap_vdd[0], width, self.t.tap_vdd[1]), self.cell.power, "well tap")
        x = self.t.tap_offset
        while x + half <= width:
            self.add("psc", Box(x - half, -half, x + half, half), self.cell.ground)
            self.add("nsc", Box(x - half, self.t.height - half, x + half, self.t.height + half), self.cell.power)
            x += self.t.tap_pitch
        bottom, top, overhang = self.t.nwell
        self.add("nwell", Box(-overhang, bottom, width + overhang, top), self.cell.power, "n-well")

        # devices
        for strip, kind, box, owner in self.active_boxes():
            if kind == "gate":
                self.add("nmos" if strip == "n" else "pmos", box, owner.gate, owner.name)
            else:
                self.add("ndiff" if strip == "n" else "pdiff", box, owner.net)
        for h, slot in enumerate(self.slots):
            for strip, device in slot.gates.items():
                level = self.gate_terminals[device.name][1]
                y_end = self.levels_y[level]
                length = device.l_nm // 2
                if strip == "n":
                    self.add("poly", Box(slot.x - length, self.y_nmos - rules["Gat_c"], slot.x + length, self.y_nmos), device.gate)
                    self.add("poly", Box(slot.x - length, self.y_nmos + device.w_nm, slot.x + length, y_end + line), device.gate)
                else:
                    self.add("poly", Box(slot.x - length, self.y_pmos, slot.x + length, self.y_pmos + rules["Gat_c"]), device.gate)
                    self.add("poly", Box(slot.x - length, y_end - line, slot.x + length, self.y_pmos - device.w_nm), device.gate)
            for strip, diffusion in slot.diffusions.items():
                if not diffusion.contact:
                    continue
                kind = "ndiffc" if strip == "n" else "pdiffc"
                for row in diffusion.rows:
                    y1, y2 = self.strip_y(strip, row - half, self.contact)
                    self.add(kind, Box(slot.x - half, y1, slot.x + half, y2), diffusion.net)
                stub = diffusion.stub
                if strip == "n" and diffusion.net == self.cell.ground:
                    stub = Box(stub.x1, 0, stub.x2, stub.y2)
                if strip == "p" and diffusion.net == self.cell.power:
                    stub = Box(stub.x1, stub.y1, stub.x2, self.t.height)
                self.add("metal1", stub, diffusion.net)

        # wires
        for net in self.nets:
            nodes = self.result.nodes[net.name] | net.fixed
            edges = set(self.result.edges[net.name])
            self.close_gaps(nodes, edges)
            for first, second in sorted(edges):
                (x1, y1), (x2, y2) = self.node_xy(first), self.node_xy(second)
                if first[2] != second[2]:
                    continue
                layer = "metal1" if first[2] == route.METAL1 else "poly"
                self.add(layer, span_box(x1, y1, x2, y2, wire if layer == "metal1" else line), net.name)
            for node in sorted(nodes):
                x, y = self.node_xy(node)
                if node[2] == route.METAL1:
                    self.add("metal1", span_box(x, y, x, y, wire), net.name)
                elif node[1] not in (0, TRACKS + 1):
                    self.add("poly", span_box(x, y, x, y, line), net.name)
            # one contact where two sit side by side, since both layers are joined there anyway
            contacts = sorted({first[:2] for first, second in edges if first[2] != second[2]})
            kept = []
            for place in contacts:
                if (place[0] - 1, place[1]) not in kept:
                    kept.append(place)
            for place in kept:
                x, y = self.node_xy((*place, route.METAL1))
                poly_half = max(150, max([d.l_nm for d in self.slots[place[0]].gates.values()] or [0]) // 2)
                self.add("poly", Box(x - poly_half, y - 150, x + poly_half, y + 150), net.name, f"{net.name} contact")
                self.add("metal1", Box(x - half - rules["M1_c1"], y - wire, x + half + rules["M1_c1"], y + wire), net.name)
                self.add("polycont", Box(x - half, y - half, x + half, y + half), net.name, f"{net.name} poly contact")

        # pins
        for name, node in sorted(self.result.pins.items()):
            x, y = self.node_xy(node)
            box = Box(x - PIN_WIDTH // 2, y - PIN_HEIGHT // 2, x + PIN_WIDTH // 2, y + PIN_HEIGHT // 2)
            self.add("metal1", box, name, f"{name} pin")
            self.labels.append((name, box))
        self.fill_notches("metal1", self.t.rules["M1_b"])
        self.fill_notches("poly", self.t.rules["Gat_b"])

    def fill_notches(self, layer, space):
        """Close same-net notches narrower than the spacing rule"""
        import klayout.db as db
        half = space // 2
        for net in sorted({shape[2] for shape in self.shapes if shape[0] == layer and shape[2]}):
            region = db.Region()
            for kind, box, owner, _ in self.shapes:
                if kind == layer and owner == net:
                    region.insert(db.Box(box.x1, box.y1, box.x2, box.y2))
            region.merge()
            closed = region.sized(half).sized(-half)
            for polygon in (closed - region).each():
                for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    bbox = part.bbox()
                    self.add(layer, Box(bbox.left, bbox.bottom, bbox.right, bbox.top), net)

    def finish(self):
        """Draw, lengthening Metal1 pieces under the minimum area"""
        for attempt in range(8):
            self.shapes, self.labels = [], []
            self.draw()
            small = self.small_metal()
            if not small:
                return
            for net, bbox in small:
                nodes = sorted(node for node in self.result.nodes[net]
                               if node[2] == route.METAL1 and bbox.left <= self.node_xy(node)[0] <= bbox.right
                               and bbox.bottom <= self.node_xy(node)[1] <= bbox.top)
                if not any(self.router.grow(net, node) for node in nodes):
                    raise LayoutError(f"{self.cell.name}: Metal1 of {net} at {bbox} is under the M1.d area "
                                      "and cannot be lengthened")
        raise LayoutError(f"{self.cell.name}: Metal1 still under the M1.d area after 8 passes")

    def close_gaps(self, nodes, edges):
        """Join same-net nodes closer than a spacing"""
        for node in sorted(nodes):
            h, level, layer = node
            right = (h + 1, level, layer)
            if right in nodes:
                edges.add((node, right))
            if layer == route.POLY:
                up = (h, level + 1, layer)
                if up in nodes and level + 1 <= TRACKS and level >= 1:
                    edges.add((node, up))

    def small_metal(self):
        import klayout.db as db
        least = self.t.rules["M1_d"] * 1000
        small = []
        for net in sorted({shape[2] for shape in self.shapes if shape[0] == "metal1" and shape[2]}):
            region = db.Region()
            for layer, box, owner, _ in self.shapes:
                if layer == "metal1" and owner == net:
                    region.insert(db.Box(box.x1, box.y1, box.x2, box.y2))
            for polygon in region.merged().each():
                if polygon.area() < least:
                    small.append((net, polygon.bbox()))
        return small

    # magic script
    def tcl(self, source_names):
        cell = self.cell.name
        lines = [f"# {cell} layout, generated by anquo.layout from {source_names}; do not edit", ""]
        lines += [
            "# start the cell",
            "drc off",
            "snap internal",
            f"cellname rename (UNNAMED) {cell}",
            f"load {cell}",
            "proc paint_box {type x1 y1 x2 y2} {",
            "    box ${x1}um ${y1}um ${x2}um ${y2}um",
            "    paint $type",
            "}",
            "",
        ]
        last_note = None
        for layer, box, net, note in self.shapes:
            if note and note != last_note:
                lines.append("")
                lines.append(f"# {note}")
            last_note = note if note else last_note
            lines.append(f"paint_box {layer} {um(box.x1)} {um(box.y1)} {um(box.x2)} {um(box.y2)}")
        lines += ["", "# ports"]
        index = 1
        classes = {name: "input" for name in self.cell.inputs}
        classes.update({name: "output" for name in self.cell.outputs})
        for name in self.cell.ports:
            boxes = [box for label, box in self.labels if label == name]
            if name == self.cell.ground:
                boxes = [Box(0, -self.t.rail // 2, self.width, self.t.rail // 2)]
                use = "ground"
            elif name == self.cell.power:
                boxes = [Box(0, self.t.height - self.t.rail // 2, self.width, self.t.height + self.t.rail // 2)]
                use = "power"
            else:
                use = "signal"
            for box in boxes:
                lines.append(f"box {um(box.x1)}um {um(box.y1)}um {um(box.x2)}um {um(box.y2)}um")
                lines.append(f"label {name} c metal1")
                lines.append(f"port make {index}")
                lines.append(f"port class {classes.get(name, 'inout')}")
                lines.append(f"port use {use}")
            index += 1
        lines += [
            "",
            "# rail straps as further ports",
        ]
        for layer, box, net, _ in self.shapes:
            if layer == "metal1" and net in (self.cell.power, self.cell.ground) and box.height() > self.t.rail:
                port = self.cell.ports.index(net) + 1
                lines.append(f"box {um(box.x1)}um {um(box.y1)}um {um(box.x2)}um {um(box.y2)}um")
                lines.append(f"label {net} c metal1")
                lines.append(f"port make {port}")
                lines.append(f"port class inout")
                lines.append(f"port use {'ground' if net == self.cell.ground else 'power'}")
        lines += [
            "",
            "# abstract properties",
            f"property FIXED_BBOX \"0 0 {um(self.width)} {um(self.t.height)}\"",
            "property LEFclass CORE",
            f"property LEFsite {self.t.site}",
            "property LEFsymmetry \"X Y\"",
            "",
            "# check rules",
            "select top cell",
            "drc on",
            "drc style drc(full)",
            "drc check",
            "drc catchup",
            "set count [drc list count total]",
            "puts \"DRC count: $count\"",
            "if {$count > 0} { puts \"DRC errors: [drc listall why]\" }",
            "",
            "# write views",
            f"gds write build/magic/{cell}.gds",
            f"lef write build/magic/{cell}.lef -pinonly",
            f"save build/magic/{cell}.mag",
            "quit -noprompt",
            "",
        ]
        return "\n".join(lines)
