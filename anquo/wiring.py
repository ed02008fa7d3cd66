"""Wiring of a cell"""

from anquo import route
from anquo.geometry import PIN_HEIGHT, ROUTER_PASSES, TRACKS, Box, LayoutError


class Wiring:
    """The routing grid and the nets of a placed cell, and their routes"""

    # routing grid
    def build_grid(self):
        rules = self.t.rules
        actives = [box for _, _, box, _ in self.active_boxes()]
        half = self.contact // 2
        line = rules["Gat_a"] // 2
        poly_ok, via_ok = set(), set()
        for h, slot in enumerate(self.slots):
            length = max([device.l_nm for device in slot.gates.values()] or [rules["Gat_a"]])
            for level in range(1, TRACKS + 1):
                y = self.levels_y[level]
                body = Box(slot.x - max(line, length // 2), y - line, slot.x + max(line, length // 2), y + line)
                if any(body.distance(box) < rules["Gat_d"] for box in actives):
                    continue
                poly_ok.add((h, level))
                pad = Box(slot.x - max(150, length // 2), y - 150, slot.x + max(150, length // 2), y + 150)
                cut = Box(slot.x - half, y - half, slot.x + half, y + half)
                if all(pad.distance(box) >= rules["Gat_d"] and cut.distance(box) >= rules["Cnt_e"] for box in actives):
                    via_ok.add((h, level))
        return route.Grid(len(self.slots), TRACKS + 2, poly_ok, via_ok)

    def track_budget(self):
        """The channel tracks of each device column that take a gate contact by the rule values"""
        grid = self.build_grid()
        return {h: [level for level in range(1, TRACKS + 1) if (h, level) in grid.via_ok]
                for h, slot in enumerate(self.slots) if slot.gates}

    def budget_text(self):
        budget = self.track_budget()
        full = sum(1 for levels in budget.values() if len(levels) == TRACKS)
        least = min(len(levels) for levels in budget.values())
        return (f"gate contacts fit on all {TRACKS} channel tracks in {full} of {len(budget)} device columns,"
                f" on as few as {least} in the others")

    def build_nets(self, grid):
        rules = self.t.rules
        half = self.contact // 2
        fixed = {}
        groups = {}
        supply_groups = {}

        def own(node, net):
            if node in fixed and fixed[node] != net:
                raise LayoutError(f"{self.cell.name}: {net} and {fixed[node]} meet at slot {node[0]}")
            fixed[node] = net

        # diffusion stubs
        for h, slot in enumerate(self.slots):
            for strip, diffusion in slot.diffusions.items():
                if not diffusion.contact:
                    continue
                rows = diffusion.rows
                low = min(rows) - half - rules["M1_c1"]
                high = max(rows) + half + rules["M1_c1"]
                y1, _ = self.strip_y(strip, low, high - low)
                diffusion.stub = Box(slot.x - half, y1, slot.x + half, y1 + high - low)
                level = 0 if strip == "n" else TRACKS + 1
                nodes = [(h, level, route.METAL1)]
                for track in range(1, TRACKS + 1):
                    y = self.levels_y[track]
                    if strip == "n" and diffusion.stub.y2 + rules["M1_b"] > y - PIN_HEIGHT // 2:
                        nodes.append((h, track, route.METAL1))
                    if strip == "p" and diffusion.stub.y1 - rules["M1_b"] < y + PIN_HEIGHT // 2:
                        nodes.append((h, track, route.METAL1))
                for node in nodes:
                    own(node, diffusion.net)
                rail = (strip == "n" and diffusion.net == self.cell.ground) or \
                    (strip == "p" and diffusion.net == self.cell.power)
                if rail:
                    supply_groups.setdefault(diffusion.net, set()).update(nodes)
                else:
                    groups.setdefault(diffusion.net, []).append(set(nodes))

        # gate lines
        self.gate_terminals = {}
        for h, slot in enumerate(self.slots):
            for strip, device in slot.gates.items():
                legal = [level for level in range(1, TRACKS + 1) if (h, level) in grid.poly_ok]
                if not legal:
                    raise LayoutError(f"{self.cell.name}: no room for the gate contact of {device.name}")
                level = min(legal) if strip == "n" else max(legal)
                self.gate_terminals[device.name] = (h, level)
                inner = range(0, level) if strip == "n" else range(level + 1, TRACKS + 2)
                for passed in inner:
                    own((h, passed, route.POLY), device.gate)
                own((h, level, route.POLY), device.gate)
                groups.setdefault(device.gate, []).append({(h, level, route.POLY)})

        nets = []
        for name in self.cell.nets():
            net_groups = []
            if name in supply_groups:
                net_groups.append(supply_groups[name])
            net_groups += groups.get(name, [])
            pin = name in self.cell.inputs or name in self.cell.outputs
            if not net_groups:
                continue
            hint = self.plan.tracks.get(name, (None, 0))[0]
            if hint is not None:
                if not 0 <= hint < TRACKS:
                    raise LayoutError(f"{self.cell.name}: track {hint} of {name} is outside 0 to {TRACKS - 1}")
                hint += 1
            owned = {node for node, owner in fixed.items() if owner == name}
            nets.append(route.Net(name, net_groups, owned, pin, hint))
        return nets

    def wire(self, limit=ROUTER_PASSES):
        grid = self.build_grid()
        nets = self.build_nets(grid)
        router = route.Router(grid, nets, range(1, TRACKS + 1), limit=limit)
        try:
            self.result = router.run()
        except route.RouteError as error:
            raise LayoutError(f"{self.cell.name}: {error}") from None
        self.grid = grid
        self.nets = nets
        self.router = router
