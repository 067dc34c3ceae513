"""Euler paths on the diffusion graph: nets are vertices, fingers are edges.

A path through every finger lets neighbouring fingers share a diffusion
contact. Paths are found per domain and per well, because diffusion is only
shared inside one well and one supply.
"""
from __future__ import annotations

from collections import defaultdict


def euler_paths(edges: list[tuple[str, str, object]], start: str | None = None) -> list[list]:
    """Cover every edge (a, b, key) with as few trails as possible.

    Returns a list of trails, each ``[net0, key0, net1, key1, net2, ...]``.
    Odd-degree vertices are paired with virtual edges (Hierholzer on the
    augmented graph), and the trail is cut at those edges.
    """
    if not edges:
        return []
    adj: dict[str, list[tuple[str, int]]] = defaultdict(list)
    all_edges = [(a, b, k, False) for a, b, k in edges]
    odd = sorted([v for v, d in _degrees(edges).items() if d % 2])
    # pair odd vertices with virtual edges
    for i in range(0, len(odd) - 1, 2):
        all_edges.append((odd[i], odd[i + 1], None, True))
    for i, (a, b, _, _) in enumerate(all_edges):
        adj[a].append((b, i))
        adj[b].append((a, i))
    used = [False] * len(all_edges)
    comps = _components(all_edges)
    trails = []
    for comp in comps:
        s = start if start in comp and _degrees(edges).get(start, 0) % 2 == 1 or (start in comp and not odd) else None
        if s is None:
            cand = [v for v in sorted(comp) if v in odd]  # sorted: same layout on every run
            s = cand[0] if cand else sorted(comp)[0]
        circuit = _hierholzer(s, adj, used)
        trails.extend(_cut(circuit, all_edges))
    return trails


def _degrees(edges):
    deg = defaultdict(int)
    for a, b, _ in edges:
        deg[a] += 1
        deg[b] += 1
    return deg


def _components(edges):
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for a, b, *_ in edges:
        parent[find(a)] = find(b)
    groups = defaultdict(set)
    for v in list(parent):
        groups[find(v)].add(v)
    return sorted(groups.values(), key=lambda g: sorted(g)[0])


def _hierholzer(start, adj, used):
    ptr = defaultdict(int)
    stack = [(start, None)]
    out = []
    while stack:
        v, e = stack[-1]
        lst = adj[v]
        while ptr[v] < len(lst) and used[lst[ptr[v]][1]]:
            ptr[v] += 1
        if ptr[v] == len(lst):
            out.append(stack.pop())
        else:
            w, i = lst[ptr[v]]
            used[i] = True
            stack.append((w, i))
    out.reverse()
    return out  # [(v0, None), (v1, e1), ...]


def _cut(circuit, all_edges):
    trails, cur = [], [circuit[0][0]]
    for v, e in circuit[1:]:
        a, b, key, virtual = all_edges[e]
        if virtual:
            if len(cur) > 1:
                trails.append(cur)
            cur = [v]
        else:
            cur += [key, v]
    if len(cur) > 1:
        trails.append(cur)
    return trails
