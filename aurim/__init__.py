"""AURIM bench measurements"""
