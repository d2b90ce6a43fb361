"""AURIM package tests"""
