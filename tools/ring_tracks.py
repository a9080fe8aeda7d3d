#!/usr/bin/env python3
# =============================================================================
# ring_tracks.py   Track table for the sub-ring's ring wires
# =============================================================================
"""Usage: python3 tools/ring_tracks.py [build/layout/magic.log]

Reads the ring wire spans that layout/subring.tcl prints while it builds and
prints a ring_tracks table for it, found by annealing from a fixed seed.
"""

import math
import random
import re
import sys

DEPTH = 8
GAP = 0.4
RESTARTS = 120
STEPS = 4000

# weight of a neighbour by track distance: 1 is the other metal 1 um away,
# 2 the same metal 2 um away
WEIGHT = {1: 1.0, 2: 0.6, 3: 0.3, 4: 0.15}


def read_spans(text):
    match = re.search(r"ring wire spans: (.*)", text)
    if not match:
        raise SystemExit("ring_tracks.py: no ring wire spans in the build log")
    numbers = [float(v) for v in re.findall(r"[-\d.]+", match.group(1))]
    if len(numbers) != 48:
        raise SystemExit("ring_tracks.py: expected 16 spans")
    return {int(numbers[i]): (numbers[i + 1], numbers[i + 2]) for i in range(0, 48, 3)}


def overlap(spans, a, b):
    return max(0.0, min(spans[a][1], spans[b][1]) - max(spans[a][0], spans[b][0]))


# Sixteen nodes 22.5 degrees apart: coupling weighs as 1 - cos of the phase step
def phase_weight(a, b):
    return 1 - math.cos((a - b) * math.pi / 8)


def share(spans, tracks, node):
    return sum(WEIGHT.get(abs(tracks[node] - tracks[other]), 0) * overlap(spans, node, other)
               * phase_weight(node, other) for other in spans if other != node)


def objective(spans, tracks):
    shares = [share(spans, tracks, node) for node in spans]
    return max(shares) + 0.2 * sum(shares) / len(shares)


def valid(spans, tracks):
    for a in spans:
        for b in spans:
            if a < b and tracks[a] == tracks[b] and \
                    min(spans[a][1], spans[b][1]) + GAP > max(spans[a][0], spans[b][0]):
                return False
    return True


# First free track in order of the left ends, as the layout's own packing
def first_fit(spans):
    tracks = {}
    for node in sorted(spans, key=lambda n: spans[n][0]):
        for track in range(DEPTH):
            trial = dict(tracks)
            trial[node] = track
            if valid({n: spans[n] for n in trial}, trial):
                tracks[node] = track
                break
        else:
            raise SystemExit("ring_tracks.py: spans need more than %d tracks" % DEPTH)
    return tracks


def anneal(spans, generator):
    tracks = first_fit(spans)
    cost = objective(spans, tracks)
    temperature = 30.0
    for _ in range(STEPS):
        trial = dict(tracks)
        if generator.random() < 0.5:
            trial[generator.choice(sorted(spans))] = generator.randrange(DEPTH)
        else:
            a, b = generator.sample(sorted(spans), 2)
            trial[a], trial[b] = trial[b], trial[a]
        if valid(spans, trial):
            trial_cost = objective(spans, trial)
            if trial_cost < cost or generator.random() < math.exp((cost - trial_cost) / temperature):
                tracks, cost = trial, trial_cost
        temperature *= 0.999
    return cost, tracks


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/magic.log"
    spans = read_spans(open(path).read())
    generator = random.Random(2)
    best = min((anneal(spans, generator) for _ in range(RESTARTS)), key=lambda item: item[0])
    tracks = best[1]
    print("set ring_tracks {")
    for row in (range(0, 8), range(8, 16)):
        print("   " + "".join("%3d %d   " % (node, tracks[node]) for node in row).rstrip())
    print("}")
    shares = [share(spans, tracks, node) for node in sorted(spans)]
    print("# worst %.0f, mean %.0f" % (max(shares), sum(shares) / len(shares)))


if __name__ == "__main__":
    main()
