from segprim import kit
from segprim.magic import Script


def on_grid(name, value):
    if not kit.on_grid(value):
        raise ValueError(f"{name} = {value} um is off the {kit.GRID * 1000:g} nm grid")


def at_least(name, value, low, rule):
    if value < low - 1e-9:
        raise ValueError(f"{name} = {value:g} is below {low:g}, the minimum of {rule}")


def at_most(name, value, high, rule):
    if value > high + 1e-9:
        raise ValueError(f"{name} = {value:g} is above {high:g}, the maximum of {rule}")


def whole(name, value, low=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < low:
        raise ValueError(f"{name} = {value!r} must be a whole number of at least {low}")


def minimum_finger():
    """Narrowest contacted finger whose drain column takes a Via1 and holds the Metal1 area."""
    column = kit.rule("M1.d") / (2 * kit.FET_CONTACT_HALF_METAL)
    via = kit.rule("V1.a") + 2 * kit.rule("V1.c1") + 0.02
    contact = max(kit.rule("Cnt.a"), column, via) + 2 * kit.rule("Cnt.c")
    return max(kit.MOS_WIDTH[0], kit.ceil_grid(contact))


def finger(name, value):
    at_least(name, value, minimum_finger(), "a contacted finger with a drain Via1 (Cnt.a, Cnt.c, V1.a, V1.c1, M1.d)")


def merged(defaults, params):
    unknown = set(params) - set(defaults)
    if unknown:
        raise ValueError(f"unknown parameter {sorted(unknown)[0]}")
    return {**defaults, **params}


def device_size(params):
    """The device, finger width and length of a MOS primitive, against the sg13_lv model and the kit rules."""
    if params["device"] not in kit.MOS_DEVICES:
        raise ValueError(f"device = {params['device']!r} must be one of {', '.join(kit.MOS_DEVICES)}")
    for name in ("width", "length"):
        on_grid(name, params[name])
    low, high = kit.MOS_WIDTH
    at_least("width", params["width"], low, "the sg13_lv model (finger width)")
    finger("width", params["width"])
    at_most("width", params["width"], high, "the sg13_lv model (finger width)")
    low, high = kit.MOS_LENGTH
    at_least("length", params["length"], low, f"the sg13_lv model and {kit.describe('Gat.a')}")
    at_most("length", params["length"], high, "the sg13_lv model")


def labelled_cell(name, params, draw, ports, gds=None):
    """A cell of its own holding one drawing at the origin, each port labelled on its terminal in order."""
    script = Script(name)
    drawn = draw(script, params, 0.0, 0.0)
    for index, port in enumerate(ports, start=1):
        script.label(port, drawn.terminals[port], index)
    return script.finish(gds)


def subcircuit(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}"]) + "\n"
