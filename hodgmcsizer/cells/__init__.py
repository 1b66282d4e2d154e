"""Cells of the filter"""
