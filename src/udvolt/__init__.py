"""Udvolt: layout synthesiser for dual-supply standard cells on SKY130."""
__version__ = "0.1.0"
