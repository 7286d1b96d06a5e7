import argparse
from pathlib import Path

from segprim.sampler.sizing import SIZES

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

BOOTSWITCH_PORTS = ["VDD", "VSS", "VIN", "TOP", "BOT", "CLK", "CLKP"]
CS_ARRAY_PORTS = ["TOP", "BOT", "VSS"]

# name, size key, drain, gate, source, bulk
BOOTSWITCH_DEVICES = [
    ("xmain", "main", "VIN", "gate", "TOP", "VSS"),
    ("xbottom", "bottom", "BOT", "CLKP", "VSS", "VSS"),
    ("xtrack", "track", "VIN", "gate", "boot_bot", "VSS"),
    ("xground", "ground", "boot_bot", "clkb", "VSS", "VSS"),
    ("xground_late", "ground_late", "boot_bot", "clkd", "VSS", "VSS"),
    ("xprecharge", "precharge", "VDD", "gate", "boot_top", "boot_top"),
    ("xpass", "pass", "gate", "pgate", "boot_top", "boot_top"),
    ("xpgate_clock", "pgate_clock", "pgate", "CLK", "boot_bot", "VSS"),
    ("xpgate_follow", "pgate_follow", "pgate", "gate", "boot_bot", "VSS"),
    ("xpgate_up", "pgate_up", "pgate", "CLK", "VDD", "VDD"),
    ("xcascode", "cascode", "gate", "VDD", "casc", "VSS"),
    ("xdischarge", "discharge", "casc", "clkd", "release", "VSS"),
    ("xrelease", "release", "release", "clkb", "VSS", "VSS"),
    ("xcascode_up", "cascode_up", "casc", "clkb", "VDD", "VDD"),
    ("xcascode_hold", "cascode_hold", "casc", "clkd", "VDD", "VDD"),
    ("xclock_n", "clock_n", "clkb", "CLK", "VSS", "VSS"),
    ("xclock_p", "clock_p", "clkb", "CLK", "VDD", "VDD"),
    ("xdelay1_n", "delay1_n", "clkbb", "clkb", "VSS", "VSS"),
    ("xdelay1_p", "delay1_p", "clkbb", "clkb", "VDD", "VDD"),
    ("xdelay2_n", "delay2_n", "clkd", "clkbb", "VSS", "VSS"),
    ("xdelay2_p", "delay2_p", "clkd", "clkbb", "VDD", "VDD"),
]


def number(value):
    return f"{value:g}"


def mos_line(name, size, drain, gate, source, bulk):
    total = size["w"] * size["fingers"]
    return (f"{name} {drain} {gate} {source} {bulk} {MODELS[size['device']]} "
            f"w={number(total)}u l={number(size['l'])}u ng={size['fingers']}")


def cap_lines(prefix, size, plus, minus):
    return [f"{prefix}{index + 1} {plus} {minus} cap_cmim w={number(size['w'])}u l={number(size['l'])}u"
            for index in range(size["units"])]


def bootswitch(sizes=SIZES):
    lines = ["* written by segprim.sampler.netlist from segprim.sampler.sizing", f".subckt bootswitch {' '.join(BOOTSWITCH_PORTS)}"]
    for name, key, drain, gate, source, bulk in BOOTSWITCH_DEVICES:
        lines.append(mos_line(name, sizes[key], drain, gate, source, bulk))
    lines += cap_lines("xcb", sizes["cb"], "boot_top", "boot_bot")
    lines.append(".ends bootswitch")
    return "\n".join(lines) + "\n"


def cs_array(sizes=SIZES):
    lines = ["* written by segprim.sampler.netlist from segprim.sampler.sizing", f".subckt cs_array {' '.join(CS_ARRAY_PORTS)}"]
    lines += cap_lines("xcs", sizes["cs"], "TOP", "BOT")
    lines += cap_lines("xch", sizes["ch"], "TOP", "VSS")
    lines.append(".ends cs_array")
    return "\n".join(lines) + "\n"


def overridden(changes, sizes=SIZES):
    """Sizes with KEY.FIELD=VALUE changes applied, for studies outside the committed views."""
    result = {key: dict(value) for key, value in sizes.items()}
    for change in changes:
        target, separator, text = change.partition("=")
        key, dot, field = target.partition(".")
        if not separator or not dot or key not in result or field not in result[key]:
            raise ValueError(f"{change!r} names no size; use KEY.FIELD=VALUE, e.g. ch.units=0")
        old = result[key][field]
        try:
            result[key][field] = type(old)(text) if not isinstance(old, str) else text
        except ValueError:
            raise ValueError(f"{change!r}: {text!r} is not a {type(old).__name__}") from None
    return result


def write(folder, sizes=SIZES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bootswitch.spice").write_text(bootswitch(sizes))
    (folder / "cs_array.spice").write_text(cs_array(sizes))


def main():
    parser = argparse.ArgumentParser(description="write the sampler netlists")
    parser.add_argument("folder")
    parser.add_argument("--size", action="append", default=[], metavar="KEY.FIELD=VALUE",
                        help="change one size, for a study; the committed views use none")
    arguments = parser.parse_args()
    try:
        sizes = overridden(arguments.size)
    except ValueError as error:
        parser.error(str(error))
    write(arguments.folder, sizes)


if __name__ == "__main__":
    main()
