import os
import subprocess
from dataclasses import dataclass

from segprim import kit


def fmt(value):
    return f"{kit.snap(value):.3f}".rstrip("0").rstrip(".") + "um"


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


class Script:
    def __init__(self, cell):
        self.cell = cell
        self.lines = ["drc off", "snap internal", f"load {cell}", "box values 0 0 0 0"]
        self.scratch = 0

    def add(self, line):
        self.lines.append(line)

    def box(self, x0, y0, x1, y1):
        self.add(f"box values {fmt(min(x0, x1))} {fmt(min(y0, y1))} {fmt(max(x0, x1))} {fmt(max(y0, y1))}")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.add(f"paint {kit.LAYERS.get(layer, layer)}")

    def rect(self, rect):
        self.paint(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1)

    def label(self, text, rect, index=None):
        self.box(rect.x0, rect.y0, rect.x1, rect.y1)
        self.add(f"label {text} c {kit.LAYERS.get(rect.layer, rect.layer)}")
        if index is not None:
            self.add(f"port make {index}")

    def generator(self, device, params, x, y):
        """Draw a kit device centred on (x, y); the generators only draw at the origin."""
        self.scratch += 1
        scratch = f"{self.cell}_part{self.scratch}"
        values = " ".join(f"{key} {value}" for key, value in params.items())
        self.add(f"load {scratch}")
        self.add("box values 0 0 0 0")
        self.add(f"sg13g2::{device}_draw [dict merge [sg13g2::{device}_defaults] {{{values}}}]")
        self.add(f"load {self.cell}")
        self.add(f"box values {fmt(x)} {fmt(y)} {fmt(x)} {fmt(y)}")
        self.add(f"getcell {scratch} child 0 0")
        self.add(f"identify {scratch}_use")
        self.add(f"flatten -doinplace {scratch}_use")
        self.add(f"cellname delete {scratch}")

    def finish(self, gds=None):
        self.add(f"load {self.cell}")
        self.add("select top cell")
        self.add(f"save {self.cell}")
        if gds:
            self.add(f"gds write {gds}")
        self.add("quit -noprompt")
        return "\n".join(self.lines) + "\n"


def rcfile():
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")


def run(script_path, folder):
    """Run one Tcl script in batch Magic inside folder; returns the completed process."""
    command = ["magic", "-dnull", "-noconsole", "-rcfile", rcfile(), os.path.abspath(script_path)]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def draw_cell(folder, name, text, draw=True):
    """Write name.tcl into folder and, with draw, draw name.mag (and what the script writes, its GDS) there;
    returns the script's path."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.tcl")
    with open(path, "w") as handle:
        handle.write(text)
    if draw:
        drawn = os.path.join(folder, f"{name}.mag")
        if os.path.exists(drawn):
            os.remove(drawn)
        result = run(path, folder)
        if result.returncode != 0 or not os.path.exists(drawn):
            raise RuntimeError(f"Magic did not draw {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return path
