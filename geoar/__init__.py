"""GEOAR measurement, tester and bench drivers."""
