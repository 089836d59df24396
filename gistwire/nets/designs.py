from dataclasses import dataclass
from pathlib import Path

from .. import kits

RTL = Path(__file__).resolve().parents[2] / "rtl"

# TRAINING AND HELD-OUT DESIGNS
DESIGNS = {
    "mac": ("training", "WIDTH", (8, 16, 24)),
    "uart_fifo": ("training", "DEPTH", (8, 16, 32)),
    "spi_ctrl": ("training", "REGISTERS", (6, 28, 64)),
    "regfile": ("training", "DEPTH", (8, 26, 56)),
    "mix_round": ("training", "WIDTH", (48, 128, 256)),
    "crc_alu": ("held out", "WIDTH", (16, 32, 64)),
    "sort_net": ("held out", "WIDTH", (3, 8, 16)),
}

CORNER = "tt_025C_1v80"


@dataclass(frozen=True)
class Block:
    design: str
    size: int
    twin: str           # kit key, hd or hdll

    @property
    def name(self):
        return f"{self.design}_{self.size}_{self.twin}"

    @property
    def role(self):
        return DESIGNS[self.design][0]

    @property
    def parameter(self):
        return DESIGNS[self.design][1]

    @property
    def kit(self):
        return kits.find_kit(self.twin)

    @property
    def source(self):
        return RTL / f"{self.design}.v"


def all_blocks(twins, sample=False):
    """Every size of every design, or only the smallest of each with sample."""
    keys = [kits.find_kit(twin).key for twin in twins]
    blocks = []
    for twin in keys:
        for design, (_, _, sizes) in DESIGNS.items():
            for size in sizes[:1] if sample else sizes:
                blocks.append(Block(design, size, twin))
    return blocks

