"""timflip: sizes piezoelectric harvesting rectifiers and proves the sizing by building one
(series-flip rectifier flip_rect, active full bridge afb_rect) on sky130A."""

__version__ = "0.1.0"
