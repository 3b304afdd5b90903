"""Tester calibration."""
