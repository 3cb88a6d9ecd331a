"""Measurements that a bench deck cannot make by itself."""
