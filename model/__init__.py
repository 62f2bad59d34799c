"""Behavioural model of the charge-sharing SAR converter and its measurements."""
