"""Device order along the two diffusion rows, and the x of every gate column.

Positions are in grid units of 0.085 um, the half pitch that makes a contacted
gate pitch (0.51 um) and an uncontacted one (0.34 um) whole numbers.
"""

import itertools

from .. import networks
from ..networks import Circuit, Device
from .geometry import PITCH

EDGE_NM = 515
CONTACTED = 6
UNCONTACTED = 4
STEPPED = 5
BREAK = 12
FIRST_GATE = 7
RAILS = {"n": "VSS", "p": "VDD"}


class PlaceError(RuntimeError):
    pass


def realise(entry, nets_by_stage, polarity, first_node=1, limit=5000):
    """Every flattening of one polarity's trees, as lists of device tuples, up to a count."""
    per_stage = []
    for output, pull_down, pull_up, *bottoms in nets_by_stage:
        tree = pull_down if polarity == "n" else pull_up
        if tree is None:
            continue
        # a stage may end on a shared node (a register's foot) instead of the rail
        bottom = (bottoms[0] if bottoms else {}).get(polarity, RAILS[polarity])
        per_stage.append([(output, bottom, variant) for variant in networks.orderings(tree, limit)])
    variants = []
    for combination in itertools.islice(itertools.product(*per_stage), limit):
        counter = itertools.count(first_node)

        def namer(kind):
            return f"{'nn' if kind == 'n' else 'pn'}{next(counter)}"

        devices = []
        for output, bottom, tree in combination:
            devices.extend(networks.flatten(tree, output, bottom, polarity, namer))
        variants.append(devices)
    return variants


def net_degrees(devices):
    degree = {}
    for _, _, top, bottom, _ in devices:
        degree[top] = degree.get(top, 0) + 1
        degree[bottom] = degree.get(bottom, 0) + 1
    return degree


def free_nodes(devices, keep):
    """Nodes that need no contact when their two devices sit side by side."""
    degree = net_degrees(devices)
    gates = {gate for _, gate, _, _, _ in devices}
    return {node for node, count in degree.items() if count == 2 and node not in keep and node not in gates}


def trails(devices, free, width, limit=6000, keep_best=60):
    """Cheapest ways to cover every device of a row with diffusion strips."""
    incident = {}
    for index, (_, _, top, bottom, _) in enumerate(devices):
        incident.setdefault(top, []).append(index)
        incident.setdefault(bottom, []).append(index)
    widths = [width(device) for device in devices]
    gates = [device[1] for device in devices]
    ends = [(device[2], device[3]) for device in devices]
    contacted = {node: node not in free for node in incident}
    results = {}
    expansions = 0
    best = None
    # each segment's part of the result key, kept in step with the segment
    keys = []

    def gap(node, left, right):
        if contacted[node]:
            return CONTACTED
        return STEPPED if widths[left] != widths[right] else UNCONTACTED

    def other_end(edge, node):
        top, bottom = ends[edge]
        return bottom if top == node else top

    def record(sequence, cost):
        nonlocal best
        key = tuple(tuple(part) for part in keys)
        if key not in results or results[key][0] > cost:
            results[key] = (cost, [list(segment) for segment in sequence])
        if best is None or cost < best:
            best = cost

    def search(sequence, used, cost):
        nonlocal expansions
        expansions += 1
        if expansions > limit or (best is not None and cost > best + 2 * CONTACTED):
            return
        if len(used) == len(devices):
            record(sequence, cost)
            return
        if sequence:
            segment = sequence[-1]
            node = segment[-1]
            options = [edge for edge in incident[node] if edge not in used]
            if options:
                part = keys[-1]
                for edge in options:
                    step = gap(node, segment[-2], edge)
                    end = other_end(edge, node)
                    segment += (edge, end)
                    part += (gates[edge], contacted[end])
                    used.add(edge)
                    search(sequence, used, cost + step)
                    used.discard(edge)
                    del segment[-2:]
                    del part[-2:]
                return
        open_degree = {node: sum(edge not in used for edge in edges) for node, edges in incident.items()}
        starts = [node for node, count in open_degree.items() if count % 2 == 1] or [node for node, count in open_degree.items() if count]
        for node in sorted(starts):
            for edge in incident[node]:
                if edge in used:
                    continue
                end = other_end(edge, node)
                sequence.append([node, edge, end])
                keys.append([contacted[node], gates[edge], contacted[end]])
                used.add(edge)
                search(sequence, used, cost + (BREAK if len(sequence) > 1 else 0))
                used.discard(edge)
                sequence.pop()
                keys.pop()

    search([], set(), 0)
    return sorted(results.values(), key=lambda item: item[0])[:keep_best]


def device_width(entry, device):
    polarity, _, _, _, role = device
    return networks.width_of(entry, polarity, role)


def align(entry, n_devices, n_segments, p_devices, p_segments, free_n, free_p):
    """Columns for both rows; a gate pair with the same signal shares one poly column."""

    def steps(devices, segments, free):
        gates = [segment[position] for segment in segments for position in range(1, len(segment), 2)]
        return [(device, devices[device][1], gap) for device, gap in zip(gates, gaps(entry, devices, segments, free))]

    n_items = steps(n_devices, n_segments, free_n)
    p_items = steps(p_devices, p_segments, free_p)
    rows, cols = len(n_items), len(p_items)
    start = (FIRST_GATE - BREAK, FIRST_GATE - BREAK)
    table = {(0, 0): (0, start, [])}

    def place(state, take_n, take_p):
        _, (last_n, last_p), columns = state
        candidates = [FIRST_GATE]
        if take_n is not None:
            candidates.append(last_n + take_n[2])
        if take_p is not None:
            candidates.append(last_p + take_p[2])
        if columns:
            candidates.append(columns[-1][0] + 1)
        return max(candidates)

    for i in range(rows + 1):
        for j in range(cols + 1):
            state = table.get((i, j))
            if state is None:
                continue
            moves = []
            if i < rows and j < cols and n_items[i][1] == p_items[j][1]:
                moves.append((i + 1, j + 1, n_items[i], p_items[j]))
            if i < rows:
                moves.append((i + 1, j, n_items[i], None))
            if j < cols:
                moves.append((i, j + 1, None, p_items[j]))
            for next_i, next_j, take_n, take_p in moves:
                x = place(state, take_n, take_p)
                last_n = x if take_n else state[1][0]
                last_p = x if take_p else state[1][1]
                columns = state[2] + [(x, take_n[0] if take_n else None, take_p[0] if take_p else None)]
                score = (max(last_n, last_p), len(columns))
                old = table.get((next_i, next_j))
                if old is None or score < (max(old[1]), len(old[2])):
                    table[(next_i, next_j)] = (score, (last_n, last_p), columns)
    final = table[(rows, cols)]
    return final[2], max(final[1])


def to_circuit(entry, n_devices, p_devices):
    devices = []
    counters = {"n": itertools.count(), "p": itertools.count()}
    names = {}
    for polarity, listing in (("n", n_devices), ("p", p_devices)):
        for index, (kind, gate, top, bottom, role) in enumerate(listing):
            name = f"M{polarity.upper()}{next(counters[polarity])}"
            names[(polarity, index)] = name
            devices.append(
                Device(
                    name=name,
                    polarity=kind,
                    gate=gate,
                    drain=top,
                    source=bottom,
                    width=networks.width_of(entry, kind, role),
                    length=networks.LENGTH,
                    role=role,
                )
            )
    return Circuit(entry.name, entry.ports, devices), names


def signature(devices, segments):
    return tuple(tuple(devices[segment[position]][1] for position in range(1, len(segment), 2)) for segment in segments)


def gaps(entry, devices, segments, free):
    """Gap before each gate, in grid units, with BREAK between segments."""
    found = []
    for segment in segments:
        for position in range(1, len(segment), 2):
            if position == 1:
                found.append(BREAK if found else 0)
                continue
            node = segment[position - 1]
            if node not in free:
                found.append(CONTACTED)
            elif device_width(entry, devices[segment[position - 2]]) != device_width(entry, devices[segment[position]]):
                found.append(STEPPED)
            else:
                found.append(UNCONTACTED)
    return found


def spans(columns, n_option, p_option):
    """x range of every signal net over its contacts and gates, in grid units."""
    gate_x = {}
    for x, n_index, p_index in columns:
        if n_index is not None:
            gate_x[("n", n_index)] = x
        if p_index is not None:
            gate_x[("p", p_index)] = x
    reach = {}

    def note(net, x):
        if net in RAILS.values():
            return
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))

    for polarity, option in (("n", n_option), ("p", p_option)):
        devices, segments, free = option[1], option[2], option[3]
        for segment in segments:
            xs = [gate_x[(polarity, segment[position])] for position in range(1, len(segment), 2)]
            for index, x in enumerate(xs):
                note(devices[segment[2 * index + 1]][1], x)
            note(segment[0], xs[0] - 3)
            note(segment[-1], xs[-1] + 3)
            for index in range(len(xs) - 1):
                node = segment[2 * index + 2]
                if node not in free:
                    note(node, (xs[index] + xs[index + 1]) // 2)
    return reach


def density(columns, n_option, p_option):
    reach = spans(columns, n_option, p_option)
    if not reach:
        return 0
    cuts = sorted({low for low, _ in reach.values()} | {high for _, high in reach.values()})
    return max(sum(1 for low, high in reach.values() if low <= cut < high) for cut in cuts)


def candidates(entry, site_nm, limit_pairs=200):
    """Placements, narrowest first, then with the fewest nets over any point."""
    built = networks.build(entry)
    if built.groups:
        return grouped(entry, built, site_nm, limit_pairs)
    return placements_of(entry, built.stages, site_nm, limit_pairs)


# the Euler trails of every flattening are searched, so their count is held to what the
# widest landed network needs (864 for the hold0 network of ncl_th34w2_1); TH24's 5000
# took 278 CPU s
TRAIL_FLATTENINGS = 1000


def placements_of(entry, stages, site_nm, limit_pairs, first_node=1, shared=()):
    keep = kept(entry, stages, shared)
    options = {}
    for polarity in ("n", "p"):
        found = []
        for devices in realise(entry, stages, polarity, first_node, TRAIL_FLATTENINGS):
            free = free_nodes(devices, keep)
            for cost, segments in trails(devices, free, lambda device: device_width(entry, device)):
                found.append((cost, devices, segments, free))
        if not found:
            raise PlaceError(f"{entry.name}: no diffusion order for the {polarity} row")
        found.sort(key=lambda item: item[0])
        options[polarity] = found
    scored = []

    # rows with one gate order share every poly column
    by_order = {}
    for option in options["p"]:
        by_order.setdefault(signature(option[1], option[2]), []).append(option)
    for n_option in options["n"]:
        order = signature(n_option[1], n_option[2])
        for p_option in by_order.get(order, [])[:4]:
            n_gaps = gaps(entry, n_option[1], n_option[2], n_option[3])
            p_gaps = gaps(entry, p_option[1], p_option[2], p_option[3])
            x, columns = FIRST_GATE, []
            n_gates = [segment[position] for segment in n_option[2] for position in range(1, len(segment), 2)]
            p_gates = [segment[position] for segment in p_option[2] for position in range(1, len(segment), 2)]
            for index, (gap_n, gap_p) in enumerate(zip(n_gaps, p_gaps)):
                if index:
                    x += max(gap_n, gap_p)
                columns.append((x, n_gates[index], p_gates[index]))
            scored.append((x, len(columns), n_option, p_option, columns))

    # otherwise the cheapest rows, aligned
    for n_option, p_option in itertools.product(options["n"][:30], options["p"][:30]):
        columns, last = align(entry, n_option[1], n_option[2], p_option[1], p_option[2], n_option[3], p_option[3])
        scored.append((last, len(columns), n_option, p_option, columns))
    return best(scored, site_nm, limit_pairs)


def best(scored, site_nm, limit_pairs):
    """Distinct placements, fewest sites first, then with the fewest nets over any point."""

    def rank(item):
        last, count, n_option, p_option, columns = item
        sites = -(-(last * PITCH + EDGE_NM) // site_nm)
        return (sites, density(columns, n_option, p_option), last, count)

    scored.sort(key=rank)
    placements, seen = [], set()
    for last, _, n_option, p_option, columns in scored:
        key = tuple((x, n_option[1][n][1:4] if n is not None else None, p_option[1][p][1:4] if p is not None else None) for x, n, p in columns)
        if key in seen:
            continue
        seen.add(key)
        placements.append((last, n_option, p_option, columns))
        if len(placements) >= limit_pairs:
            break
    return placements


def kept(entry, stages, shared=()):
    """Nodes that keep a contact even between two devices: rails, outputs, pins and stage outputs."""
    return {"N", "VDD", "VSS"} | set(entry.outputs) | set(entry.pins) | {stage[0] for stage in stages} | set(shared)


# a cell whose networks come in groups (the rails of a register bit) is placed group by
# group, side by side, so that each group's own nets stay within its columns
GROUP_CHOICES = 3
NODES_PER_GROUP = 20


def joined(entry, parts, site_nm):
    """One placement from placements of groups, left to right, a segment break apart."""
    n_devices, p_devices, n_segments, p_segments, n_free, p_free, columns = [], [], [], [], set(), set(), []
    cost_n = cost_p = 0
    offset = 0
    for last, n_option, p_option, part_columns in parts:
        n_base, p_base = len(n_devices), len(p_devices)
        start = offset - part_columns[0][0] if columns else 0
        for x, n_index, p_index in part_columns:
            columns.append((x + start, None if n_index is None else n_index + n_base,
                            None if p_index is None else p_index + p_base))
        for base, option, devices, segments in ((n_base, n_option, n_devices, n_segments),
                                                 (p_base, p_option, p_devices, p_segments)):
            devices.extend(option[1])
            for segment in option[2]:
                segments.append([item + base if position % 2 else item for position, item in enumerate(segment)])
        n_free |= n_option[3]
        p_free |= p_option[3]
        cost_n += n_option[0]
        cost_p += p_option[0]
        offset = columns[-1][0] + BREAK
    last = columns[-1][0]
    return (last, (cost_n, n_devices, n_segments, n_free), (cost_p, p_devices, p_segments, p_free), columns)


def grouped(entry, built, site_nm, limit_pairs):
    by_name = {}
    for stage in built.stages:
        by_name.setdefault(stage[0], []).append(stage)
    choices = []
    for index, names in enumerate(built.groups):
        stages = [stage for name in names for stage in by_name[name]]
        found = placements_of(entry, stages, site_nm, limit_pairs, first_node=1 + NODES_PER_GROUP * index,
                              shared={stage[0] for stage in built.stages})
        choices.append(found[:GROUP_CHOICES])
    placements = [joined(entry, parts, site_nm) for parts in itertools.product(*choices)]

    def rank(placement):
        last, n_option, p_option, columns = placement
        sites = -(-(last * PITCH + EDGE_NM) // site_nm)
        return (sites, density(columns, n_option, p_option), last)

    return sorted(placements, key=rank)[:limit_pairs]


# a cell short of Metal1 tracks is placed the way a complex CMOS gate is laid out: each
# pair of dual networks along one path through both rows, an NMOS and a PMOS of one
# signal under one poly column
PAIRED_VARIANTS = 30
PAIRED_STEPS = 3000
PAIRED_KEEP = 40
# extra grid units charged, while ordering the search, for a column with one gate only
LONE = 8


def odd_nodes(devices):
    return sum(1 for count in net_degrees(devices).values() if count % 2)


class Strip:
    """One polarity's devices, walked gate by gate along its diffusion."""

    def __init__(self, entry, devices, free):
        self.devices = devices
        self.free = free
        self.widths = [device_width(entry, device) for device in devices]
        self.gates = [device[1] for device in devices]
        self.incident = {}
        for index, (_, _, top, bottom, _) in enumerate(devices):
            self.incident.setdefault(top, []).append(index)
            self.incident.setdefault(bottom, []).append(index)
        self.by_gate = {}
        for index, gate in enumerate(self.gates):
            self.by_gate.setdefault(gate, []).append(index)

    def other(self, device, node):
        top, bottom = self.devices[device][2:4]
        return bottom if top == node else top

    def gap(self, node, left, right):
        if node not in self.free:
            return CONTACTED
        return STEPPED if self.widths[left] != self.widths[right] else UNCONTACTED

    def steps(self, gate, end, last, used):
        """Ways to place the next device of this gate: (device, entry node, exit node, gap, new segment)."""
        found = []
        if end is not None:
            for device in self.incident[end]:
                if device not in used and self.gates[device] == gate:
                    found.append((device, end, self.other(device, end), self.gap(end, last, device), False))
        seen = set()
        for device in self.by_gate.get(gate, []):
            if device in used:
                continue
            for start in self.devices[device][2:4]:
                key = (self.devices[device][1:], start)
                if key in seen:
                    continue
                seen.add(key)
                found.append((device, start, self.other(device, start), BREAK if end is not None else 0, True))
        return found


def walk(n_strip, p_strip, limit=PAIRED_STEPS, keep=PAIRED_KEEP):
    """Narrowest column orders over both strips, sharing a column wherever the signals agree.

    A depth-first search by count of steps, widest first pruned once a complete order is
    known; each result is (last x, lone columns, n segments, p segments, columns).
    """
    total_n, total_p = len(n_strip.devices), len(p_strip.devices)
    if not total_n and not total_p:
        raise PlaceError("no devices to place in either row")
    results = []
    best = None
    count = 0
    start = FIRST_GATE - BREAK
    used_n, used_p, segments_n, segments_p, columns = set(), set(), [], [], []

    def apply(move, used, segments):
        device, entry, exit_node, _, fresh = move
        used.add(device)
        if fresh:
            segments.append([entry, device, exit_node])
        else:
            segments[-1] += [device, exit_node]

    def undo(move, used, segments):
        used.discard(move[0])
        if move[4]:
            segments.pop()
        else:
            del segments[-1][-2:]

    def search(end_n, last_n, x_n, end_p, last_p, x_p, lone):
        nonlocal best, count
        count += 1
        if count > limit:
            return
        left_n, left_p = total_n - len(used_n), total_p - len(used_p)
        bound = max(x_n, x_p, FIRST_GATE) + UNCONTACTED * (max(left_n, left_p) - 1)
        if best is not None and bound > best + CONTACTED:
            return
        if not left_n and not left_p:
            last = max(x_n, x_p)
            best = last if best is None else min(best, last)
            results.append((last, lone, [list(s) for s in segments_n], [list(s) for s in segments_p], list(columns)))
            return
        x_last = columns[-1][0] if columns else start
        gates = {n_strip.gates[d] for d in range(total_n) if d not in used_n}
        gates |= {p_strip.gates[d] for d in range(total_p) if d not in used_p}
        options = []
        for gate in sorted(gates):
            moves_n = n_strip.steps(gate, end_n, last_n, used_n) if left_n else []
            moves_p = p_strip.steps(gate, end_p, last_p, used_p) if left_p else []
            after_n = [max(FIRST_GATE, x_n + move[3] if end_n is not None else FIRST_GATE, x_last + 1) for move in moves_n]
            after_p = [max(FIRST_GATE, x_p + move[3] if end_p is not None else FIRST_GATE, x_last + 1) for move in moves_p]
            for move_n, at_n in zip(moves_n, after_n):
                for move_p, at_p in zip(moves_p, after_p):
                    options.append((max(at_n, at_p), False, move_n, move_p))
            options += [(at + LONE, True, move, None) for move, at in zip(moves_n, after_n)]
            options += [(at + LONE, True, None, move) for move, at in zip(moves_p, after_p)]
        options.sort(key=lambda option: option[:2])
        for score, alone, move_n, move_p in options:
            x = score - LONE if alone else score
            if move_n:
                apply(move_n, used_n, segments_n)
            if move_p:
                apply(move_p, used_p, segments_p)
            columns.append((x, move_n[0] if move_n else None, move_p[0] if move_p else None))
            search(move_n[2] if move_n else end_n, move_n[0] if move_n else last_n, x if move_n else x_n,
                   move_p[2] if move_p else end_p, move_p[0] if move_p else last_p, x if move_p else x_p,
                   lone + alone)
            columns.pop()
            if move_n:
                undo(move_n, used_n, segments_n)
            if move_p:
                undo(move_p, used_p, segments_p)
            if count > limit:
                return

    search(None, None, start, None, None, start, 0)
    results.sort(key=lambda result: (result[0], result[1]))
    return results[:keep]


def paired(entry, site_nm, limit_pairs=200):
    """Placements of both rows walked together, narrowest first, then with the fewest nets over any point."""
    stages = networks.build(entry).stages
    keep = kept(entry, stages)
    flattenings = {polarity: sorted(realise(entry, stages, polarity), key=odd_nodes)[:PAIRED_VARIANTS] for polarity in ("n", "p")}
    found = []
    for n_devices in flattenings["n"]:
        n_strip = Strip(entry, n_devices, free_nodes(n_devices, keep))
        for p_devices in flattenings["p"]:
            p_strip = Strip(entry, p_devices, free_nodes(p_devices, keep))
            for last, _, n_segments, p_segments, columns in walk(n_strip, p_strip):
                found.append((last, len(columns), (0, n_devices, n_segments, n_strip.free), (0, p_devices, p_segments, p_strip.free), columns))
    return best(found, site_nm, limit_pairs)
