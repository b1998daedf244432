"""Thick-oxide transistor arrays: unit fingers in one row, interdigitated or common centroid, with dummies."""

from .cells import Device, Primitive, PrimitiveError, check_size, model

PATTERNS = ("interdigitated", "common_centroid")


def sequence(counts, pattern):
    """Device index of each unit, left to right. Interdigitated spreads every device's units evenly over the row;
    common centroid lays out half of each device that way and mirrors it, so every device's centroid is the
    row's centre."""
    if pattern not in PATTERNS:
        raise PrimitiveError(f"pattern {pattern} is not one of {', '.join(PATTERNS)}")
    if not counts or min(counts) < 1:
        raise PrimitiveError("every device needs at least one finger")
    if pattern == "common_centroid":
        odd = [index for index, count in enumerate(counts) if count % 2]
        if odd:
            raise PrimitiveError(f"a common centroid row needs an even number of fingers per device; device "
                                 f"{odd[0] + 1} has {counts[odd[0]]}")
        half = sequence([count // 2 for count in counts], "interdigitated")
        return half + half[::-1]
    keys = sorted(((unit + 0.5) / count, index) for index, count in enumerate(counts) for unit in range(count))
    return [index for _, index in keys]


def body_of(role, rules):
    return rules["thick_supply"] if role.endswith("pmos") else rules["ground"]


def units(name, kit, rules, role, w, l, nets, fingers, pattern, dummies, about, family="arrays", ports=None):
    """A row of single-finger units. nets holds (drain, gate, source) per device and fingers its finger count.
    Dummies at each end have every terminal on the body's supply."""
    if not role.startswith("thick"):
        raise PrimitiveError(f"{name}: arrays are of thick-oxide devices, not {role}")
    check_size(kit, role, w, l)
    if dummies < 0:
        raise PrimitiveError(f"{name}: dummies at each end cannot be negative")
    body = body_of(role, rules)
    mos = model(kit, role)
    found = [Device(f"M{index + 1}", *net, body, mos, w, l, 1, count)
             for index, (net, count) in enumerate(zip(nets, fingers))]
    order = sequence(list(fingers), pattern)
    taken = [0] * len(found)
    row = []
    for index in order:
        device = found[index]
        row.append(f"X{device.name}_{taken[index]}" if device.m > 1 else f"X{device.name}")
        taken[index] += 1
    if dummies:
        dummy = Device("MD", body, body, body, body, mos, w, l, 1, 2 * dummies)
        found.append(dummy)
        names = [f"XMD_{unit}" for unit in range(2 * dummies)]
        row = names[:dummies] + row + names[dummies:]
    if ports is None:
        signals = []
        for net in (n for device in found for n in (device.drain, device.gate, device.source)):
            if net not in signals and net not in (rules["ground"], rules["thick_supply"]):
                signals.append(net)
        ports = signals + [rules["thick_supply"], rules["ground"]]
    return Primitive(name, family, about, ports, found, rows=[row])


def hv_array(name, kit, rules, device="thick_nmos", w=1.0, l=0.5, fingers=2, count=2, pattern="interdigitated",
             dummies=1, source="S"):
    """count devices of fingers unit fingers each, drains D1.. and gates G1.., sources on one net."""
    nets = [(f"D{index}", f"G{index}", source) for index in range(1, count + 1)]
    about = (f"{count} x {fingers} fingers of {device} w={w:g} l={l:g}, {pattern.replace('_', ' ')}, "
             f"{dummies} dummy at each end")
    return units(name, kit, rules, device, w, l, nets, [fingers] * count, pattern, dummies, about)
