"""Behavioural model"""
