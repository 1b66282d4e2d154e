"""Testbenches and their post steps"""
