LENGTH = 0.13

SIZES = {
    "main": {"device": "nmos", "w": 4.0, "l": LENGTH, "fingers": 10},
    "bottom": {"device": "nmos", "w": 1.0, "l": LENGTH, "fingers": 2},
    "track": {"device": "nmos", "w": 2.0, "l": LENGTH, "fingers": 2},
    "ground": {"device": "nmos", "w": 2.0, "l": LENGTH, "fingers": 2},
    "precharge": {"device": "pmos", "w": 2.0, "l": LENGTH, "fingers": 1},
    "pass": {"device": "pmos", "w": 2.0, "l": LENGTH, "fingers": 2},
    "pgate_clock": {"device": "nmos", "w": 1.0, "l": LENGTH, "fingers": 1},
    "pgate_follow": {"device": "nmos", "w": 1.0, "l": LENGTH, "fingers": 1},
    "pgate_up": {"device": "pmos", "w": 1.0, "l": LENGTH, "fingers": 1},
    "cascode": {"device": "nmos", "w": 2.0, "l": LENGTH, "fingers": 1},
    "discharge": {"device": "nmos", "w": 2.0, "l": LENGTH, "fingers": 1},
    "release": {"device": "nmos", "w": 2.0, "l": LENGTH, "fingers": 1},
    "cascode_up": {"device": "pmos", "w": 1.0, "l": LENGTH, "fingers": 1},
    "cascode_hold": {"device": "pmos", "w": 1.0, "l": LENGTH, "fingers": 1},
    "clock_n": {"device": "nmos", "w": 1.0, "l": LENGTH, "fingers": 1},
    "clock_p": {"device": "pmos", "w": 2.0, "l": LENGTH, "fingers": 1},
    "delay1_n": {"device": "nmos", "w": 0.5, "l": 1.6, "fingers": 1},
    "delay1_p": {"device": "pmos", "w": 1.0, "l": LENGTH, "fingers": 1},
    "delay2_n": {"device": "nmos", "w": 1.0, "l": LENGTH, "fingers": 1},
    "delay2_p": {"device": "pmos", "w": 0.5, "l": 1.6, "fingers": 1},
    "cb": {"w": 13.0, "l": 13.0, "units": 4},
    "cs": {"w": 13.425, "l": 13.425, "units": 4},
    # top-plate hold capacitor: holds the floating plates near ground after
    # the main switch opens, so the off bottom switch does not conduct
    "ch": {"w": 13.425, "l": 13.425, "units": 2},
}
