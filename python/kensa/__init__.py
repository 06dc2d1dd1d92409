"""KENSA measurement code: figures from ngspice output."""
