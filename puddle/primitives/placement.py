def centre_group(counts):
    """The group with an odd count, which takes the centre site, or None; ValueError where more than one count is odd."""
    odd = [g for g, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise ValueError(f"counts {':'.join(map(str, counts))} can't be centred: at most one count may be odd")
    return odd[0] if odd else None


def hand_out(counts, pairs, centre=None):
    """The group on each site: every group takes half its count in pairs of sites mirrored through the middle,
    and the odd group its last unit on the centre site, so every group's centroid is the middle.

    pairs lists (site, partner) in the order they are handed out. The groups take turns in proportion to
    their counts, the k-th pair of a group of n going at (k + 1/2) / n of the way along, lower group first on a tie.
    Sites the turns don't reach are left out."""
    odd = centre_group(counts)
    turns = sorted(((k + 0.5) / (count // 2), g) for g, count in enumerate(counts) for k in range(count // 2))
    if len(pairs) < len(turns):
        raise ValueError(f"{len(pairs)} pairs of sites can't hold counts {':'.join(map(str, counts))}")
    if odd is not None and centre is None:
        raise ValueError(f"counts {':'.join(map(str, counts))} need a centre site")

    groups = {} if odd is None else {centre: odd}
    for (_, g), (site, partner) in zip(turns, pairs):
        groups[site] = groups[partner] = g
    return groups
