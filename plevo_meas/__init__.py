"""Plevo measurements on ngspice output."""
