"""Case module for the bench's case count"""
import cocotb


async def helper(dut):
    pass


@cocotb.test()
async def first_case(dut):
    pass


@cocotb.test
async def second_case(dut):
    pass


async def not_a_case(dut):
    pass
