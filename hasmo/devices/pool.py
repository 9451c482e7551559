"""A process pool that hands out one task at a time, each worker with a number of its own."""

import multiprocessing
from collections import deque
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait

number = None


def take_number(numbers):
    global number
    number = numbers.get()


def worker_number():
    """The number of this worker of run_tasks, 0 to workers - 1, to name its run folder."""
    if number is None:
        raise RuntimeError("worker_number is known only inside a worker of run_tasks")
    return number


def run_tasks(tasks, workers, finished=None):
    """Run (key, function, arguments) tasks in order, a new one as soon as a worker is
    free; results by key. finished(key, result) may return further tasks, which start
    ahead of those still waiting."""
    waiting = deque(tasks)
    results = {}
    workers = max(1, workers)
    numbers = multiprocessing.SimpleQueue()
    for k in range(workers):
        numbers.put(k)

    # no more tasks are submitted than there are workers, because the pool would
    # otherwise queue them ahead of those that finished() adds
    with ProcessPoolExecutor(max_workers=workers, initializer=take_number,
                             initargs=(numbers,)) as pool:
        running = {}
        while waiting or running:
            while waiting and len(running) < workers:
                key, function, arguments = waiting.popleft()
                running[pool.submit(function, *arguments)] = key
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                key = running.pop(future)
                results[key] = future.result()
                if finished:
                    waiting.extendleft(reversed(finished(key, results[key]) or []))
    return results
