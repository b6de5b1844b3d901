"""The library's cells: what every view writer and sign-off step iterates over."""
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PREFIX = "egret_sc__"
POWER = ("VPWR", "VGND", "VPB", "VNB")   # hd's power and body pins


@dataclass(frozen=True)
class Cell:
    name: str
    family: str
    sites: int
    inputs: tuple = ()
    outputs: tuple = ()
    function: dict = field(default_factory=dict)   # output -> Liberty boolean
    three_state: dict = field(default_factory=dict)  # output -> Liberty boolean, true = Z
    kind: str = "CORE"                               # LEF CLASS
    hd_peer: str = ""                                # nearest sky130_fd_sc_hd cell
    clock: str = ""                                  # a flip-flop's clock pin (rising edge)
    next_state: str = ""                             # its Liberty ff next_state
    clock_load: tuple = ()                           # a flop's (gates on CLK, on buffered
                                                     # copies, buffer transistors): egret.clockload

    @property
    def dir(self):
        return ROOT / "cells" / self.family

    def path(self, suffix):
        return self.dir / f"{self.name}{suffix}"

    @property
    def logic(self):
        """Combinational (three-state included): characterized by egret.char.logic."""
        return bool(self.outputs) and not self.clock

    @property
    def active(self):
        """Transistors and signal pins: a logic cell or a flip-flop (not a tap or a fill)."""
        return bool(self.outputs)

    @property
    def sequential(self):
        return bool(self.clock)


CELLS = [
    Cell(PREFIX + "inv_1", "inv", 3, ("A",), ("Y",), {"Y": "!A"},
         hd_peer="sky130_fd_sc_hd__inv_1"),
    Cell(PREFIX + "mux2_1", "mux2", 9, ("A0", "A1", "S"), ("X",), {"X": "(A0&!S) | (A1&S)"},
         hd_peer="sky130_fd_sc_hd__mux2_1"),
    Cell(PREFIX + "einvp_1", "einvp", 6, ("A", "TE"), ("Z",), {"Z": "!A"}, {"Z": "!TE"},
         hd_peer="sky130_fd_sc_hd__einvp_1"),
    Cell(PREFIX + "tap_1", "tap", 2, kind="CORE WELLTAP",
         hd_peer="sky130_fd_sc_hd__tapvpwrvgnd_1"),
]
CELLS += [Cell(PREFIX + f"fill_{n}", "fill", n, kind="CORE SPACER",
               hd_peer=f"sky130_fd_sc_hd__fill_{n}") for n in (1, 2)]
# Flip-flops: Liberty ff ("IQ","IQ_N"), Q's function "IQ" (hd's form).
TGFF = Cell(PREFIX + "tgff_1", "tgff", 24, ("CLK", "D"), ("Q",), {"Q": "IQ"},
            hd_peer="sky130_fd_sc_hd__dfxtp_1", clock="CLK", next_state="D",
            clock_load=(2, 10, 4))
# The adaptive-coupling flip-flop: four devices on CLK, no local clock buffer.
ACFF = Cell(PREFIX + "acff_1", "acff", 26, ("CLK", "D"), ("Q",), {"Q": "IQ"},
            hd_peer="sky130_fd_sc_hd__dfxtp_1", clock="CLK", next_state="D",
            clock_load=(4, 0, 0))
SEQUENTIAL = [TGFF, ACFF]
CELLS += SEQUENTIAL
BY_NAME = {c.name: c for c in CELLS}
TAP = BY_NAME[PREFIX + "tap_1"]
