from segprim import kit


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


def merged(defaults, params):
    unknown = set(params) - set(defaults)
    if unknown:
        raise ValueError(f"unknown parameter {sorted(unknown)[0]}")
    return {**defaults, **params}
