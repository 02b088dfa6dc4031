"""Which edges to simulate for each arc, and which side state gives its tables."""

from logic import Expression
from session import CharError


def plan_arcs(logic, arcs):
    """Every (pin, output, when, output edge) with the side states that switch the output.
    Each side also holds every output's level before and after the edge."""
    planned = []
    for arc in arcs:
        pin = arc["pin"]
        output = arc.get("output", logic.output)
        if pin not in logic.inputs:
            raise CharError(f"arc pin {pin} is not an input")
        if output not in logic.outputs:
            raise CharError(f"arc output {output} is not an output")
        condition = Expression(arc["when"]) if arc.get("when") else None
        if condition and pin in condition.names():
            raise CharError(f"arc {pin}: its when names the pin itself")
        by_edge = {}
        for side in logic.vectors():
            if side[pin] != 0 or (condition and not condition(side)):
                continue
            for pin_edge in ("rise", "fall"):
                before = dict(side, **{pin: 0 if pin_edge == "rise" else 1})
                after = dict(side, **{pin: 1 - before[pin]})
                for state in logic.stable_states(before):
                    _, levels_before = logic.settle_all(before, state)
                    state_after, levels_after = logic.settle_all(after, state)
                    if levels_before[output] == levels_after[output]:
                        continue
                    out_edge = "rise" if levels_after[output] else "fall"
                    by_edge.setdefault(out_edge, []).append(
                        {"pin_edge": pin_edge, "before": before, "state": state,
                         "after_state": state_after, "out_before": levels_before[output],
                         "levels_before": levels_before, "levels_after": levels_after})
        if not by_edge:
            raise CharError(f"arc {pin} to {output} when {arc.get('when')}: "
                            f"the output never switches")
        senses = {"positive_unate" if side["pin_edge"] == out_edge else "negative_unate"
                  for out_edge, sides in by_edge.items() for side in sides}
        if len(senses) != 1:
            raise CharError(f"arc {pin} to {output} when {arc.get('when')} is not unate")
        sense = senses.pop()
        for out_edge in sorted(by_edge):
            planned.append({"pin": pin, "output": output, "when": arc.get("when"),
                            "out_edge": out_edge, "sense": sense, "sides": by_edge[out_edge]})
    return planned


def switching(side):
    """(output, edge) of every output that an edge from this side state switches."""
    return [(pin, "rise" if side["levels_after"][pin] else "fall")
            for pin in side["levels_before"]
            if side["levels_before"][pin] != side["levels_after"][pin]]


def edge_key(pin, side):
    """The edge itself: its pin, the vector before it and the state."""
    return pin, tuple(sorted(side["before"].items())), side["state"]


def after_vector(planned, side):
    return dict(side["before"], **{planned["pin"]: 1 - side["before"][planned["pin"]]})


def pair_arcs(planned, sides):
    """Groups of arcs that share one transient: an arc alone, or an arc and the opposite
    arc of the same pin and when, whose edge is the return of the first one's. sides[k]
    are the side states kept for planned[k]; only arcs with one side are paired. Each group
    lists (arc index, side) in the order of their edges."""
    groups, used = [], set()
    for first, arc in enumerate(planned):
        if first in used:
            continue
        partner = None
        if len(sides[first]) == 1:
            side = sides[first][0]
            for second in range(first + 1, len(planned)):
                other = planned[second]
                if second in used or len(sides[second]) != 1:
                    continue
                back = sides[second][0]
                if other["pin"] == arc["pin"] and other["when"] == arc["when"] \
                        and other["out_edge"] != arc["out_edge"] \
                        and back["before"] == after_vector(arc, side) \
                        and back["state"] == side["after_state"]:
                    partner = second
                    break
        if partner is None:
            groups += [[(first, side)] for side in sides[first]]
            used.add(first)
        else:
            groups.append([(first, sides[first][0]), (partner, sides[partner][0])])
            used.update((first, partner))
    return groups


def edge_groups(planned, sides):
    """The runs of a session: pair_arcs' groups, each arc's side turned into an edge that
    measures every output it switches. An edge that an earlier group already runs is
    measured there, so arcs of several outputs share one transient. Each edge lists the
    (arc index, side) that it serves."""
    edges, groups = {}, []
    for group in pair_arcs(planned, sides):
        kept = []
        for number, side in group:
            key = edge_key(planned[number]["pin"], side)
            if key in edges:
                edges[key]["uses"].append((number, side))
                continue
            edges[key] = {"pin": planned[number]["pin"], "side": side,
                          "outputs": switching(side), "uses": [(number, side)]}
            kept.append(edges[key])
        if kept:
            groups.append(kept)
    return groups


# A side state within this share of the slowest one at every screened point gives tables
# close enough to the slowest that a second sweep is not worth its cost.
SIDE_MARGIN = 0.01


def slowest_sides(corner_delays, margin=SIDE_MARGIN):
    """Indices of the side states to sweep: the one that is the slowest at most of the
    screened points (the greater sum of delays on a tie), and every other that is slower
    than it by more than margin at some point. corner_delays[k] maps each point to the
    delay of side k there."""
    if not corner_delays:
        raise CharError("no side state was screened")
    points = set(corner_delays[0])
    if not points or any(set(delays) != points for delays in corner_delays):
        raise CharError("side states were screened at unequal points")
    wins = [0] * len(corner_delays)
    for point in sorted(points):
        values = [delays[point] for delays in corner_delays]
        if any(value is None for value in values):
            raise CharError(f"side state without a delay at {point}")
        wins[max(range(len(values)), key=lambda k: values[k])] += 1
    first = max(range(len(corner_delays)),
                key=lambda k: (wins[k], sum(corner_delays[k].values())))
    kept = {first}
    for number, delays in enumerate(corner_delays):
        if any(delays[point] > corner_delays[first][point] * (1 + margin) for point in points):
            kept.add(number)
    return sorted(kept)


def keep_slowest(results):
    """Per grid point, the side state with the greatest delay gives every table."""
    if not results:
        raise CharError("no side state was simulated")
    delays = [result["delay"] for result in results]
    shapes = {(len(d), len(d[0])) for d in delays}
    if len(shapes) != 1:
        raise CharError("side states have unequal grids")
    rows, columns = shapes.pop()
    kept = {key: [[None] * columns for _ in range(rows)] for key in results[0]}
    for i in range(rows):
        for j in range(columns):
            simulated = [d[i][j] is not None for d in delays]
            if not any(simulated):
                continue
            if not all(simulated):
                raise CharError(f"point ({i}, {j}) was simulated for some side states only")
            slowest = max(range(len(results)), key=lambda k: results[k]["delay"][i][j])
            for key in kept:
                kept[key][i][j] = results[slowest][key][i][j]
    return kept
