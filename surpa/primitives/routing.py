"""Routing shared by the primitives."""


def double_crossover(kit, draw, crossing, extent, near, far):
    """Two Metal2 tracks, near and far, from -EXTENT to EXTENT, whose nets swap at +-CROSSING.

    Net a holds the near track outside the crossings and the far track between them, net b
    the reverse. At the left crossing net a bridges on Metal3 while net b steps between the
    tracks with a Metal2 jog; at the right crossing the roles change, so each net crosses
    the other once on each layer.
    """
    pad, jog, offset = kit.VIA2_PAD_HALF, kit.JOG_WIDTH // 2, kit.BRIDGE_OFFSET
    reach = crossing - offset + pad
    for y, left, right in ((near, -extent, -crossing - offset + pad), (near, -crossing - jog, reach),
                           (near, crossing - jog, extent), (far, -extent, -crossing + jog),
                           (far, -reach, crossing + jog), (far, crossing + offset - pad, extent)):
        draw.rect("met2", left, y - kit.TRACK // 2, right, y + kit.TRACK // 2)
    low, high = min(near, far), max(near, far)
    for side in (-1, 1):
        x = side * crossing
        draw.rect("met2", x - jog, low - kit.TRACK // 2, x + jog, high + kit.TRACK // 2)
        left, right = x - offset, x + offset
        draw.via2(left, near)
        draw.via2(right, far)
        margin = kit.M3_PAD_HALF
        draw.rect("met3", left - margin, low - margin, right + margin, high + margin)


def track_of(net, x, crossing, near, far):
    """The track that net "a" or "b" holds at x."""
    outside = abs(x) > crossing
    return near if (net == "a") == outside else far
