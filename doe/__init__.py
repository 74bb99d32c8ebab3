"""Threshold assignment of the bit cell's six NMOS devices by a Taguchi L8 and integer programming."""
