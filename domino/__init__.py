"""Matched analog layout primitives for SKY130 on laygo2."""
