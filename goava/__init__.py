"""Measurement code for the Goava benches: mean code, SNDR, PSRR, phase margin and saturation margins."""
