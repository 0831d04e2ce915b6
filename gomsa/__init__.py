"""Gomsa: sizing, netlists and layout of pipelined-ADC stage blocks."""
