"""Tautap link model"""
