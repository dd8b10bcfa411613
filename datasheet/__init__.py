"""Datasheet of the channel and its plots, made from the recorded results."""
