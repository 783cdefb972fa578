"""Abiwake: sizing of the start-up clock of an energy harvester."""
