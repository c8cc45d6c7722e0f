"""Bench support: kit headers, ngspice runs, decks and measurements"""
